#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <tuple>

namespace quelor {

Eye held_eye(const Params& params, const StimulusOptions& stimulus, const Codes& codes, int pi_code, long count,
             const Ripple& ripple) {
  BitStream bits(stimulus, params.ui_ps);
  LaneOptions quiet;
  quiet.noise = false;
  quiet.jitter = false;
  quiet.ripple = ripple;
  Lane lane(params, bits, quiet);

  // whole groups, so every data sample carries its neighbour's kickback as in a run
  const long settled = static_cast<long>(std::ceil(lane.frontend().pulse_length_ps() / params.ui_ps));
  const int data_samples = 2 * params.data_slicers();
  std::vector<Sample> taken;
  for (long group = 0; static_cast<long>(taken.size()) < count + 2 * data_samples; ++group) {
    Group sampled = lane.sample_group(group, pi_code, pi_code + params.edge_offset_codes(), codes);
    for (int index = 0; index < data_samples; ++index)
      if (sampled.samples[index].bit >= settled) taken.push_back(sampled.samples[index]);
  }

  // whole periods, latest place first, as the 2 Gb/s eye has always taken D1 before D0
  std::stable_sort(taken.begin(), taken.end(), [&params](const Sample& a, const Sample& b) {
    return std::make_tuple(a.period, -params.slicer_place_ui[a.slicer]) <
           std::make_tuple(b.period, -params.slicer_place_ui[b.slicer]);
  });
  std::vector<EyeSample> samples;
  for (size_t index = 0; index < taken.size(); ++index) {
    if (static_cast<long>(samples.size()) >= count && taken[index].period != taken[index - 1].period) break;
    samples.push_back({taken[index].input_mv, taken[index].sent, taken[index].threshold_mv});
  }
  return inner_eye(samples);
}

}  // namespace quelor
