// Supply term: the clock path's delay per mV of vddc and the input-referred ripple current
#include <cmath>

#include "check.hpp"
#include "lane.hpp"

using namespace quelor;

namespace {

LaneOptions quiet() {
  LaneOptions options;
  options.noise = false;
  options.jitter = false;
  return options;
}

StimulusOptions light() {
  StimulusOptions options;
  options.amplitude_ua = 12;
  options.average_ua = 10;
  return options;
}

// a board sinusoid so slow that it holds its crest over the test, at phase 90 degrees
LaneOptions crest(double mvpp, double gain, double ua_per_mv) {
  LaneOptions options = quiet();
  options.ripple.board = true;
  options.ripple.mvpp = mvpp;
  options.ripple.mhz = 1e-6;
  options.ripple.vddc_gain = gain;
  options.ripple.vddc_phase_deg = 90;
  options.ripple.input_ua_per_mv = ua_per_mv;
  options.ripple.input_phase_deg = 90;
  return options;
}

}  // namespace

TEST(zero_ripple_changes_nothing) {
  for (Params params : {fixtures::rounded(), fixtures::quarter()}) {
    BitStream bits(light(), params.ui_ps);
    Lane plain(params, bits, quiet());
    Params sensitive = params;
    sensitive.clock_ps_per_mv = 1.3;
    sensitive.vddc_ripple_mvpp = 0;
    Lane still(sensitive, bits, quiet());
    Lane flat_board(sensitive, bits, crest(0, 1.5, 0.2));
    for (long group = 0; group < 20; ++group) {
      Group a = plain.sample_group(group, 7, 7 + params.edge_offset_codes(), Codes{});
      Group b = still.sample_group(group, 7, 7 + params.edge_offset_codes(), Codes{});
      Group c = flat_board.sample_group(group, 7, 7 + params.edge_offset_codes(), Codes{});
      CHECK(a.rx == b.rx && a.rx == c.rx);
      for (size_t index = 0; index < a.samples.size(); ++index) {
        CHECK(a.samples[index].instant_ps == b.samples[index].instant_ps);
        CHECK(a.samples[index].input_mv == c.samples[index].input_mv);
      }
    }
  }
}

TEST(delay_per_mv_moves_instant) {
  Params params = fixtures::quarter();
  BitStream bits(light(), params.ui_ps);
  Lane plain(params, bits, quiet());

  // 10 mVpp with a gain of 1.5 puts +7.5 mV on vddc at the crest, so 2 ps/mV is 15 ps later
  Params slowing = params;
  slowing.clock_ps_per_mv = 2.0;
  Lane later(slowing, bits, crest(10, 1.5, 0));
  CHECK_NEAR(later.vddc_mv(1000), 7.5, 1e-6);
  CHECK_NEAR(later.instant_ps(kD0, 9, 3) - plain.instant_ps(kD0, 9, 3), 15.0, 1e-6);
  CHECK_NEAR(later.instant_ps(7, 9, 3) - plain.instant_ps(7, 9, 3), 15.0, 1e-6);

  Params quickening = params;
  quickening.clock_ps_per_mv = -2.0;
  Lane earlier(quickening, bits, crest(10, 1.5, 0));
  CHECK_NEAR(earlier.instant_ps(kD0, 9, 3) - plain.instant_ps(kD0, 9, 3), -15.0, 1e-6);
}

TEST(quiet_board_ripples_at_word_clock) {
  // 10 mVpp at 200 MHz: +5 mV a quarter of 5 ns in, -5 mV three quarters in
  Params params = fixtures::quarter();
  params.clock_ps_per_mv = 1.0;
  BitStream bits(light(), params.ui_ps);
  Lane lane(params, bits, quiet());
  CHECK_NEAR(lane.vddc_mv(1250), 5.0, 1e-9);
  CHECK_NEAR(lane.vddc_mv(3750), -5.0, 1e-9);
  CHECK_NEAR(lane.supply_shift_ps(1250), 5.0, 1e-9);

  Params full = fixtures::rounded();
  BitStream slow_bits(light(), full.ui_ps);
  Lane slow(full, slow_bits, quiet());
  CHECK_NEAR(slow.vddc_mv(2000), 5.0, 1e-9);  // 125 MHz
}

TEST(input_current_moves_signal_by_zt) {
  Params params = fixtures::rounded();
  BitStream bits(light(), params.ui_ps);
  Lane plain(params, bits, quiet());

  // 0.2 uA/mV of 10 mVpp is 1 uA at the crest, 0.8902 mV through 890.2 Ohm
  Lane rippled(params, bits, crest(10, 0, 0.2));
  CHECK_NEAR(rippled.frontend().input_current_ua(5000), 1.0, 1e-9);
  CHECK_NEAR(rippled.frontend().signal_mv(5000) - plain.frontend().signal_mv(5000), 0.8902, 1e-9);
  auto a = plain.frontend().window_mv(5000), b = rippled.frontend().window_mv(5000);
  for (size_t tap = 0; tap < a.size(); ++tap) CHECK_NEAR(b[tap] - a[tap], 0.8902, 1e-9);

  // at 300 MHz each tap takes the current at its own time
  LaneOptions fast = crest(10, 0, 0.2);
  fast.ripple.mhz = 300;
  fast.ripple.input_phase_deg = 30;
  Lane moving(params, bits, fast);
  auto c = moving.frontend().window_mv(5000);
  for (size_t tap = 0; tap < a.size(); ++tap) {
    double t = 5000 - tap * params.grid_ps;
    double expected = 0.8902 * std::sin(2 * M_PI * 300e-6 * t + M_PI / 6);
    CHECK_NEAR(c[tap] - a[tap], expected, 1e-9);
  }
}
