// Unwrapped phase, its mean and the instant tables
#include "check.hpp"
#include "phase.hpp"
#include "picode.hpp"

using namespace quelor;

TEST(phase_unwraps_both_ways) {
  CHECK(unwrap_code(63, 0) == 64);
  CHECK(unwrap_code(0, 63) == -1);
  CHECK(unwrap_code(130, 3) == 131);
  CHECK(unwrap_code(130, 1) == 129);
  CHECK(unwrap_code(-64, 62) == -66);
}

TEST(phase_mean_across_wrap) {
  // a dither over 62, 63, 0, 1, read from the pins as the model does
  PhaseTracker rising(62);
  std::vector<long> codes;
  for (int code : {62, 63, 0, 1}) {
    PiPins data = pi_pins(code), edge = pi_pins((code + 16) % 64);
    rising.update(pi_code(data.select, data.sign), pi_code(edge.select, edge.sign));
    codes.push_back(rising.data());
  }
  CHECK(codes.back() == 65);
  CHECK_NEAR(wrapped_mean(codes), 63.5, 1e-12);

  PhaseTracker falling(1);
  codes.clear();
  for (int code : {1, 0, 63, 62}) {
    falling.update(code, (code + 16) % 64);
    codes.push_back(falling.data());
  }
  CHECK(codes.back() == -2);
  CHECK_NEAR(wrapped_mean(codes), 63.5, 1e-12);
}

TEST(phase_edge_follows_data) {
  PhaseTracker tracker(60);
  tracker.update(62, 14);
  CHECK(tracker.data() == 62);
  CHECK(tracker.edge() == 78);
  tracker.update(1, 17);
  CHECK(tracker.data() == 65);
  CHECK(tracker.edge() == 81);
}

TEST(phase_instant_table_unwraps) {
  std::vector<double> instants;
  for (int code = 0; code < kPiCodes; ++code) instants.push_back(std::fmod(700.0 + 15.625 * code, 1000.0));
  InstantTable table(instants, 1000, "test");
  CHECK_NEAR(table.at(0), 700, 1e-9);
  CHECK_NEAR(table.at(20), 1012.5, 1e-9);
  CHECK_NEAR(table.at(64), 1700, 1e-9);
  CHECK_NEAR(table.at(-1), 700 - 15.625, 1e-9);
  CHECK_NEAR(table.at(-65), 700 - 15.625 - 1000, 1e-9);

  table.align_to(1300);
  CHECK_NEAR(table.at(0), 1700, 1e-9);
}

TEST(phase_broken_tables_run_as_they_are) {
  // twice round the period in 64 codes
  std::vector<double> twice;
  for (int code = 0; code < kPiCodes; ++code) twice.push_back(std::fmod(31.25 * code, 1000.0));
  InstantTable fast(twice, 1000, "test");
  CHECK_NEAR(fast.winding_ps(), 2000, 1e-9);
  CHECK_NEAR(fast.at(64), 2000, 1e-9);

  // a stuck interpolator never moves
  InstantTable stuck(std::vector<double>(kPiCodes, 100.0), 1000, "test");
  CHECK_NEAR(stuck.winding_ps(), 0, 1e-9);
  CHECK_NEAR(stuck.at(200), 100, 1e-9);

  // the second and fourth quadrants swapped: each code takes the nearest copy of its instant, and
  // every jump comes out a little shorter backwards than forwards, so the table winds backwards
  std::vector<double> swapped;
  for (int code = 0; code < kPiCodes; ++code) {
    int quadrant = code / 16, place = code % 16;
    int shown = (quadrant == 1 ? 3 : quadrant == 3 ? 1 : quadrant) * 16 + place;
    swapped.push_back(std::fmod(15.625 * shown, 1000.0));
  }
  InstantTable crossed(swapped, 1000, "test");
  CHECK_NEAR(crossed.at(16) - crossed.at(15), 750 - 234.375 - 1000, 1e-9);
  CHECK_NEAR(crossed.winding_ps(), -1000, 1e-9);
}
