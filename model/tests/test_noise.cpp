// Noise ahead of the limiter, the error estimate and the eye
#include <algorithm>

#include "check.hpp"
#include "eye.hpp"
#include "random.hpp"

using namespace quelor;

namespace {

struct Moments {
  double mean = 0, rms = 0;
};

Moments moments(const std::vector<double>& values) {
  Moments result;
  for (double value : values) result.mean += value;
  result.mean /= values.size();
  for (double value : values) result.rms += (value - result.mean) * (value - result.mean);
  result.rms = std::sqrt(result.rms / (values.size() - 1));
  return result;
}

// error estimate over two PRBS7 periods at held codes, the way mode ber sums it
double estimate(const Params& params, double amplitude, int code) {
  StimulusOptions stimulus;
  stimulus.amplitude_ua = amplitude;
  BitStream bits(stimulus, params.ui_ps);
  Lane lane(params, bits, LaneOptions{});
  Codes codes{128, 32, 32};
  double sum = 0;
  long count = 0;
  for (long period = 10; period < 137; ++period)
    for (int slicer : {kD0, kD1}) {
      double instant = lane.instant_ps(slicer, period, code);
      long bit = lane.bit_at(instant);
      sum += lane.error_probability(instant, slicer, bits.bit(bit), codes);
      ++count;
    }
  return sum / count;
}

}  // namespace

TEST(random_repeats_and_is_normal) {
  Rng first(7), second(7);
  std::vector<double> values;
  for (int draw = 0; draw < 100000; ++draw) {
    double value = first.normal();
    CHECK(value == second.normal());
    values.push_back(value);
  }
  Moments result = moments(values);
  CHECK_NEAR(result.mean, 0, 0.01);
  CHECK_NEAR(result.rms, 1, 0.01);
}

TEST(linear_limiter_keeps_input_q) {
  // with the curve linear, Q at the slicer must be the input Q: 10 uApp against 0.5 uA rms is Q = 10
  Params params = fixtures::flat(45);
  params.noise_input_ua = 0.5;
  StimulusOptions stimulus;
  BitStream bits(stimulus, params.ui_ps);
  LaneOptions options;
  options.jitter = false;
  Lane lane(params, bits, options);

  std::vector<double> levels[2];
  for (long period = 4; period < 20004; ++period) {
    Sample sample = lane.sample(kD0, period, 0, Codes{});
    levels[sample.sent].push_back(sample.input_mv);
  }
  Moments one = moments(levels[1]), zero = moments(levels[0]);
  double q = (one.mean - zero.mean) / (one.rms + zero.rms);
  CHECK_NEAR(q, 10.0, 0.3);
  CHECK_NEAR(one.mean - zero.mean, 33.1 * 10 * params.zt_mv_per_ua(), 0.5);
}

TEST(limiter_leaves_front_noise_error_rate) {
  // noise ahead of a hard tanh limiter: decisions fail at the input's own Gaussian tail, Q = 2.5 here
  Params params = fixtures::flat(45);
  params.limit_in_mv.clear();
  params.limit_out_mv.clear();
  for (int index = 0; index <= 40; ++index) {
    double input = -400 + 20.0 * index;
    params.limit_in_mv.push_back(input);
    params.limit_out_mv.push_back(120 * std::tanh(input / 20));
  }
  params.noise_input_ua = 0.5;
  StimulusOptions stimulus;
  stimulus.amplitude_ua = 2.5;
  BitStream bits(stimulus, params.ui_ps);
  LaneOptions options;
  options.jitter = false;
  Lane lane(params, bits, options);

  long errors = 0, count = 0;
  for (long period = 4; period < 200004; ++period) {
    Sample sample = lane.sample(kD0, period, 0, Codes{});
    errors += sample.decision != (sample.sent == 1);
    ++count;
  }
  CHECK_NEAR(static_cast<double>(errors) / count / normal_cdf(-2.5), 1.0, 0.1);
}

TEST(sensitivity_falls_with_amplitude) {
  Params params = fixtures::rounded();
  std::vector<double> amplitudes = {2, 3, 4, 5, 6, 8};
  std::vector<double> rates;
  for (double amplitude : amplitudes) rates.push_back(estimate(params, amplitude, 0));
  for (size_t index = 1; index < rates.size(); ++index) CHECK(rates[index] < rates[index - 1]);
  CHECK(rates.front() > 1e-4);
  CHECK(rates.back() < 1e-9);
}

TEST(estimate_matches_counted_errors) {
  // at a rate high enough to count, the estimate and a noisy run agree
  Params params = fixtures::rounded();
  StimulusOptions stimulus;
  stimulus.amplitude_ua = 3;
  BitStream bits(stimulus, params.ui_ps);
  Lane lane(params, bits, LaneOptions{});
  long errors = 0, count = 0;
  for (long period = 10; period < 100010; ++period) {
    Sample sample = lane.sample(kD0, period, 0, Codes{});
    errors += sample.decision != (sample.sent == 1);
    ++count;
  }
  double counted = static_cast<double>(errors) / count;
  double estimated = estimate(params, 3, 0);
  CHECK(counted > 1e-3);
  CHECK_NEAR(counted / estimated, 1.0, 0.15);
}

TEST(eye_of_flat_pulse) {
  // no ISI and the pole's memory inside the flat top: the eye is the whole swing, gain_pre times 10 uA times zt
  Params params = fixtures::flat(45);
  StimulusOptions stimulus;
  Eye eye = held_eye(params, stimulus, Codes{}, 0, 254);
  CHECK_NEAR(eye.inner_mv, 33.1 * 10 * params.zt_mv_per_ua(), 1e-9);
  CHECK_NEAR(eye.margin_mv, 0.5 * 33.1 * 10 * params.zt_mv_per_ua(), 1e-9);

  // a quarter period later the pole still remembers the bit before
  Eye late = held_eye(params, stimulus, Codes{}, 16, 254);
  // taps every 5 ps over six time constants, and those more than 150 ps back see the bit before
  double total = 0, older = 0;
  for (int tap = 0; tap <= 54; ++tap) {
    double weight = std::exp(-tap * 5.0 / 45.0);
    total += weight;
    if (tap * 5 > 150) older += weight;
  }
  double kept = 1 - 2 * older / total;
  CHECK_NEAR(late.inner_mv / eye.inner_mv, kept, 1e-9);
}

TEST(eye_worst_in_either_order) {
  std::vector<EyeSample> samples = {{100, 1, 5}, {40, 1, -3}, {-90, 0, 5}, {-30, 0, -3}, {120, 1, 0}};
  Eye forward = inner_eye(samples);
  std::reverse(samples.begin(), samples.end());
  Eye backward = inner_eye(samples);
  CHECK_NEAR(forward.inner_mv, 70, 1e-12);
  CHECK_NEAR(backward.inner_mv, 70, 1e-12);
  CHECK_NEAR(forward.margin_mv, 27, 1e-12);
  CHECK_NEAR(backward.margin_mv, 27, 1e-12);

  CHECK_NEAR(worst_magnitude({0.3, -0.7}), 0.7, 0);
  CHECK_NEAR(worst_magnitude({-0.7, 0.3}), 0.7, 0);
  CHECK_THROWS(inner_eye({{1, 1, 0}}));
}
