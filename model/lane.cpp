#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace quelor {

namespace {

// Gauss-Hermite nodes and weights, seven points
constexpr double kNodes[] = {-2.6519613568352334, -1.6735516287674714, -0.8162878828589647, 0.0,
                             0.8162878828589647,  1.6735516287674714,  2.6519613568352334};
constexpr double kWeights[] = {0.0009717812450995192, 0.05451558281912703, 0.4256072526101278,
                               0.8102646175568073,    0.4256072526101278,  0.05451558281912703,
                               0.0009717812450995192};

}  // namespace

double normal_cdf(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

Lane::Lane(const Params& params, BitStream& bits, const LaneOptions& options)
    : params_(params),
      bits_(bits),
      frontend_(params, bits),
      options_(options),
      rise_(params.instant_rise_ps, params.period_ps(), "instant_rise_ps"),
      fall_(params.instant_fall_ps, params.period_ps(), "instant_fall_ps"),
      rng_(options.seed) {
  // D1 of period n decides half a period after D0 of period n
  fall_.align_to(rise_.at(0) + params.ui_ps);
}

double Lane::instant_ps(int slicer, long period, long code) const {
  const InstantTable& table = (slicer == kD0 || slicer == kE0) ? rise_ : fall_;
  return period * params_.period_ps() + table.at(code);
}

long Lane::bit_at(double instant_ps) {
  return bits_.index_at(instant_ps - frontend_.centre_delay_ps() + 0.5 * params_.ui_ps);
}

int Lane::trim_of(int slicer, const Codes& codes) const {
  if (slicer == kD0) return codes.trim0;
  if (slicer == kD1) return codes.trim1;
  return kTrimMid;
}

double Lane::dac_threshold_mv(int code) const {
  if (code < 0 || code >= kDacCodes) throw ModelError("DAC code out of range: " + std::to_string(code));
  return params_.dac_mv[code];
}

double Lane::referred_threshold_mv(int slicer, const Codes& codes) const {
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes));
  const auto& out = params_.limit_out_mv;
  if (threshold <= out.front() || threshold >= out.back())
    throw ModelError("slicer threshold lies beyond the limiter's output range");

  double low = params_.limit_in_mv.front(), high = params_.limit_in_mv.back();
  for (int step = 0; step < 80; ++step) {
    double middle = 0.5 * (low + high);
    (frontend_.limiter_mv(middle) >= threshold ? high : low) = middle;
  }
  return dac_threshold_mv(codes.dac) + 0.5 * (low + high) / params_.gain_pre;
}

double Lane::jitter_ps() { return options_.jitter ? params_.jitter_rms_ps * rng_.normal() : 0.0; }

double Lane::front_noise_mv() { return options_.noise ? frontend_.front_noise_rms_mv() * rng_.normal() : 0.0; }

double Lane::slicer_noise_mv() { return options_.noise ? params_.noise_slicer_mv * rng_.normal() : 0.0; }

Sample Lane::sample(int slicer, long period, long code, const Codes& codes) {
  Sample result;
  result.slicer = slicer;
  result.period = period;
  result.instant_ps = instant_ps(slicer, period, code);

  // draws in a fixed order, so a seed repeats exactly
  double jitter = jitter_ps();
  double front_noise = front_noise_mv();
  double slicer_noise = slicer_noise_mv();

  auto window = frontend_.window_mv(result.instant_ps + jitter);
  double input = frontend_.slicer_input_mv(window, front_noise, dac_threshold_mv(codes.dac));
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes));
  result.decision = Frontend::slicer(input, slicer_noise, threshold);
  result.input_mv = input;
  result.threshold_mv = threshold;

  if (slicer == kD0 || slicer == kD1) {
    result.bit = bit_at(result.instant_ps);
    if (result.bit >= 0) result.sent = bits_.bit(result.bit);
    result.signal_mv = jitter == 0.0 ? window[0] : frontend_.signal_mv(result.instant_ps);
  }
  return result;
}

Group Lane::sample_group(long group, long data_code, long edge_code, const Codes& codes) {
  const long even = 2 * group;
  Group result;
  result.samples[0] = sample(kD0, even, data_code, codes);
  result.samples[1] = sample(kD0, even + 1, data_code, codes);
  result.samples[2] = sample(kD1, even - 1, data_code, codes);
  result.samples[3] = sample(kD1, even, data_code, codes);
  result.samples[4] = sample(kE0, even, edge_code, codes);
  result.samples[5] = sample(kE0, even + 1, edge_code, codes);
  result.samples[6] = sample(kE1, even - 1, edge_code, codes);
  result.samples[7] = sample(kE1, even, edge_code, codes);

  for (int index = 0; index < 8; ++index)
    if (result.samples[index].decision) result.rx |= static_cast<uint8_t>(1u << index);
  return result;
}

double Lane::probability_for_window(const std::vector<double>& window, double dac, double threshold,
                                    int sent) const {
  const double front = options_.noise ? frontend_.front_noise_rms_mv() : 0.0;
  const double slicer = options_.noise ? params_.noise_slicer_mv : 0.0;
  auto excess = [&](double noise) { return frontend_.slicer_input_mv(window, noise, dac) - threshold; };

  if (front == 0.0) {
    double z = excess(0.0);
    if (slicer == 0.0) return (z > 0) == (sent == 1) ? 0.0 : 1.0;
    return sent ? normal_cdf(-z / slicer) : normal_cdf(z / slicer);
  }

  // n_front at which the slicer input meets the threshold, if it does within the bracket
  double bound = std::max(100.0 * front, 200.0);
  double low = -bound, high = bound;
  if (excess(low) >= 0) return sent ? 0.0 : 1.0;
  if (excess(high) <= 0) return sent ? 1.0 : 0.0;
  for (int step = 0; step < 60 && high - low > 1e-6 * front; ++step) {
    double middle = 0.5 * (low + high);
    (excess(middle) > 0 ? high : low) = middle;
  }
  double crossing = 0.5 * (low + high);

  // the slicer's own noise, referred ahead of the limiter through its slope at the crossing
  double step = 0.01 * front;
  double slope = (excess(crossing + step) - excess(crossing - step)) / (2 * step);
  double total = front;
  if (slicer > 0) {
    if (slope <= 0) return 0.5;
    total = std::hypot(front, slicer / slope);
  }
  return sent ? normal_cdf(crossing / total) : normal_cdf(-crossing / total);
}

double Lane::error_probability(double instant_ps, int slicer, int sent, const Codes& codes) {
  double dac = dac_threshold_mv(codes.dac);
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes));
  double jitter = options_.jitter ? params_.jitter_rms_ps : 0.0;
  if (jitter == 0.0) return probability_for_window(frontend_.window_mv(instant_ps), dac, threshold, sent);

  double sum = 0;
  for (int node = 0; node < 7; ++node) {
    auto window = frontend_.window_mv(instant_ps + std::sqrt(2.0) * jitter * kNodes[node]);
    sum += kWeights[node] * probability_for_window(window, dac, threshold, sent);
  }
  return sum / std::sqrt(M_PI);
}

Eye inner_eye(const std::vector<EyeSample>& samples) {
  const double inf = std::numeric_limits<double>::infinity();
  double lowest_one = inf, highest_zero = -inf, margin = inf;
  for (const auto& sample : samples) {
    if (sample.sent) {
      lowest_one = std::min(lowest_one, sample.input_mv);
      margin = std::min(margin, sample.input_mv - sample.threshold_mv);
    } else {
      highest_zero = std::max(highest_zero, sample.input_mv);
      margin = std::min(margin, sample.threshold_mv - sample.input_mv);
    }
  }
  if (lowest_one == inf || highest_zero == -inf) throw ModelError("eye needs both ones and zeros");
  return {lowest_one - highest_zero, margin};
}


double worst_magnitude(const std::vector<double>& values) {
  if (values.empty()) throw ModelError("worst of no values");
  double worst = 0;
  for (double value : values) worst = std::max(worst, std::fabs(value));
  return worst;
}

}  // namespace quelor
