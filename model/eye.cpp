#include "eye.hpp"

#include <cmath>

namespace quelor {

Eye held_eye(const Params& params, const StimulusOptions& stimulus, const Codes& codes, int pi_code, long count) {
  BitStream bits(stimulus, params.ui_ps);
  LaneOptions quiet;
  quiet.noise = false;
  quiet.jitter = false;
  Lane lane(params, bits, quiet);

  const long settled = static_cast<long>(std::ceil(lane.frontend().pulse_length_ps() / params.ui_ps));
  std::vector<EyeSample> samples;
  for (long period = 0; static_cast<long>(samples.size()) < count; ++period) {
    for (int slicer : {kD1, kD0}) {
      Sample sample = lane.sample(slicer, period, pi_code, codes);
      if (sample.bit < settled) continue;
      samples.push_back({sample.input_mv, sample.sent, sample.threshold_mv});
    }
  }
  return inner_eye(samples);
}

}  // namespace quelor
