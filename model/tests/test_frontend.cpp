// Signal, limiter, pole, slicers and sampling instants against closed forms
#include <algorithm>

#include "check.hpp"
#include "lane.hpp"

using namespace quelor;

namespace {

StimulusOptions stimulus(double amplitude, double average) {
  StimulusOptions options;
  options.amplitude_ua = amplitude;
  options.average_ua = average;
  return options;
}

LaneOptions quiet() {
  LaneOptions options;
  options.noise = false;
  options.jitter = false;
  return options;
}

// a triangle 1 mV high at 250 ps, zero from 500 ps on
Params triangle() {
  Params params = fixtures::flat(45);
  params.zt_ohm = 1000;
  params.pulse_mv.clear();
  for (int index = 0; index < 200; ++index)
    params.pulse_mv.push_back(index <= 50 ? index / 50.0 : index <= 100 ? (100 - index) / 50.0 : 0.0);
  return params;
}

}  // namespace

TEST(signal_single_pulse) {
  Params params = triangle();
  BitStream bits(stimulus(4, 2), params.ui_ps, [](long k) { return k == 5 ? 1 : 0; });
  Frontend frontend(params, bits);

  // 2 mV of average, and half the 4 uA swing times the triangle up for the one and down for the zeros
  CHECK_NEAR(frontend.signal_mv(5 * 500 + 137.5), 2.0 + 2.0 * 0.55, 1e-9);
  CHECK_NEAR(frontend.signal_mv(4 * 500 + 300), 2.0 - 2.0 * 0.8, 1e-9);
  CHECK_NEAR(frontend.signal_mv(-100), 2.0, 1e-12);

  // the window holds the same signal, newest first, one grid step apart
  auto window = frontend.window_mv(5 * 500 + 137.5);
  CHECK_NEAR(window[0], frontend.signal_mv(5 * 500 + 137.5), 1e-12);
  CHECK_NEAR(window[3], frontend.signal_mv(5 * 500 + 122.5), 1e-12);
}

TEST(signal_bit_boundaries) {
  StimulusOptions options = stimulus(10, 10);
  options.ppm = 100;
  BitStream stretched(options, 500);
  CHECK_NEAR(stretched.boundary(1000), 1000 * 500 * 1.0001, 1e-6);
  CHECK(stretched.index_at(1000 * 500 * 1.0001 + 0.01) == 1000);
  CHECK(stretched.index_at(1000 * 500 * 1.0001 - 0.01) == 999);

  options.ppm = 0;
  options.sj_ui_pp = 0.3;
  options.sj_mhz = 2;
  BitStream wandering(options, 500);
  double largest = 0;
  for (long k = 0; k < 1000; ++k) {
    double t = wandering.boundary(k);
    double expected = k * 500 + 75 * std::sin(2 * M_PI * 2e-6 * t);
    CHECK_NEAR(t, expected, 1e-6);
    largest = std::max(largest, std::fabs(t - k * 500));
  }
  CHECK_NEAR(largest, 75, 0.5);
}

TEST(limiter_and_pole) {
  Params params = fixtures::rounded();
  BitStream bits(stimulus(10, 10), params.ui_ps);
  Frontend frontend(params, bits);
  CHECK_NEAR(frontend.limiter_mv(-1000), 120 * std::tanh(-5.0), 1e-12);
  CHECK_NEAR(frontend.limiter_mv(1000), 120 * std::tanh(5.0), 1e-12);
  CHECK_NEAR(frontend.limiter_mv(30), 0.5 * 120 * (std::tanh(20 / 80.0) + std::tanh(40 / 80.0)), 1e-12);
  CHECK_NEAR(frontend.limiter_mv(-30), -0.5 * 120 * (std::tanh(20 / 80.0) + std::tanh(40 / 80.0)), 1e-12);

  // the pole has unit gain at DC, so a constant passes as the static curve gives it
  std::vector<double> constant(64, 9.0);
  double dac = params.dac_mv[128];
  CHECK_NEAR(frontend.slicer_input_mv(constant, 0.1, dac), frontend.limiter_mv(33.1 * (9.0 + 0.1 - dac)), 1e-9);

  // a step seen through the pole: one time constant after it, 1 - 1/e of the way
  Params flat = fixtures::flat(45);
  BitStream step_bits(stimulus(10, 10), flat.ui_ps);
  Frontend step_frontend(flat, step_bits);
  std::vector<double> window(1000, 0.0);
  std::fill(window.begin(), window.begin() + 9, 1.0);  // the last 45 ps at 1 mV, with taps at 0 .. 40 ps
  double v = step_frontend.slicer_input_mv(window, 0, 0);
  CHECK_NEAR(v, 33.1 * (1 - std::exp(-45.0 / 45.0)), 0.02 * 33.1);
}

TEST(slicer_thresholds_and_trim) {
  Params params = fixtures::rounded();
  params.slicer_offset_mv = {15, -15, 2, 0};
  BitStream bits(stimulus(10, 10), params.ui_ps);
  Frontend frontend(params, bits);
  CHECK_NEAR(frontend.slicer_threshold_mv(kD0, 32), 15, 1e-12);
  CHECK_NEAR(frontend.slicer_threshold_mv(kD0, 42), 15 + 6.5, 1e-12);
  CHECK_NEAR(frontend.slicer_threshold_mv(kD1, 22), -15 - 6.5, 1e-12);
  CHECK(Frontend::slicer(1.0, 0.0, 0.5));
  CHECK(!Frontend::slicer(1.0, -0.6, 0.5));

  // referred to the TIA output through the slope of the curve's first segment
  Lane lane(params, bits, quiet());
  Codes codes{128, 32, 32};
  double small = 0.3;
  params.slicer_offset_mv = {small, -small, 0, 0};
  Lane near_zero(params, bits, quiet());
  double slope = 120 * std::tanh(20 / 80.0) / 20;
  CHECK_NEAR(near_zero.referred_threshold_mv(kD0, codes) - params.dac_mv[128], small / slope / 33.1, 1e-9);
  CHECK_NEAR(near_zero.referred_threshold_mv(kD1, codes) - params.dac_mv[128], -small / slope / 33.1, 1e-9);
  CHECK(lane.referred_threshold_mv(kD0, {128, 40, 32}) > lane.referred_threshold_mv(kD0, codes));
}

TEST(group_order_and_instants) {
  Params params = fixtures::rounded();
  BitStream bits(stimulus(10, 10), params.ui_ps);
  Lane lane(params, bits, quiet());
  Group group = lane.sample_group(10, 3, 19, Codes{});

  // serial order D1 older, E1 older, D0 older, E0 older, D1 newer, E1 newer, D0 newer, E0 newer
  const int serial[] = {2, 6, 0, 4, 3, 7, 1, 5};
  for (int place = 1; place < 8; ++place)
    CHECK_NEAR(group.samples[serial[place]].instant_ps - group.samples[serial[place - 1]].instant_ps, 250, 1e-9);
  CHECK_NEAR(group.samples[0].instant_ps, 20 * 1000 + 650 + 3 * 15.625, 1e-9);
  CHECK(group.samples[0].slicer == kD0 && group.samples[2].slicer == kD1);
  CHECK(group.samples[4].slicer == kE0 && group.samples[7].slicer == kE1);

  // data samples decide consecutive bits
  CHECK(group.samples[2].bit + 1 == group.samples[0].bit);
  CHECK(group.samples[0].bit + 1 == group.samples[3].bit);
  CHECK(group.samples[3].bit + 1 == group.samples[1].bit);
}

TEST(rx_bits_by_slicer) {
  Params params = fixtures::rounded();
  BitStream ones(stimulus(10, 10), params.ui_ps, [](long) { return 1; });
  for (int slicer = 0; slicer < 4; ++slicer) {
    Params shifted = params;
    shifted.slicer_offset_mv[slicer] = 1000;  // this slicer never decides a one
    Lane lane(shifted, ones, quiet());
    Group group = lane.sample_group(40, 0, 16, Codes{});
    const uint8_t expected[] = {0xFC, 0xF3, 0xCF, 0x3F};
    CHECK(group.rx == expected[slicer]);
  }
}
