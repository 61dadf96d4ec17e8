// Parameter file: good, missing and garbled input
#include <regex>

#include "check.hpp"

using namespace quelor;

namespace {

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
  std::regex pattern("(^|\n)" + key + "[^\n]*");
  return std::regex_replace(text, pattern, "$1" + line, std::regex_constants::format_first_only);
}

}  // namespace

TEST(params_read_back) {
  Params original = fixtures::rounded();
  Params parsed = parse_params(fixtures::text_of(original), "test");
  CHECK(parsed.corner == "tt");
  CHECK(parsed.pulse_mv.size() == original.pulse_mv.size());
  CHECK_NEAR(parsed.pulse_mv[150], original.pulse_mv[150], 1e-12);
  CHECK_NEAR(parsed.dac_mv[255], original.dac_mv[255], 1e-12);
  CHECK_NEAR(parsed.instant_fall_ps[63], original.instant_fall_ps[63], 1e-12);
  CHECK_NEAR(parsed.jitter_rms_ps, 2.0, 0);
}

TEST(params_missing_file_fails) { CHECK_THROWS(read_params("/nonexistent/quelor/params.txt")); }

TEST(params_missing_key_fails) {
  std::string text = replace_line(fixtures::text_of(fixtures::rounded()), "jitter_rms_ps", "");
  CHECK_THROWS(parse_params(text, "test"));
}

TEST(params_unknown_key_fails) {
  CHECK_THROWS(parse_params(fixtures::text_of(fixtures::rounded()) + "zt_dbohm 59\n", "test"));
}

TEST(params_garbled_number_fails) {
  std::string text = replace_line(fixtures::text_of(fixtures::rounded()), "gain_pre", "gain_pre 33.1x");
  CHECK_THROWS(parse_params(text, "test"));
  text = replace_line(fixtures::text_of(fixtures::rounded()), "gain_pre", "gain_pre nan");
  CHECK_THROWS(parse_params(text, "test"));
  text = replace_line(fixtures::text_of(fixtures::rounded()), "gain_pre", "gain_pre");
  CHECK_THROWS(parse_params(text, "test"));
}

TEST(params_wrong_length_fails) {
  Params short_table = fixtures::rounded();
  short_table.dac_mv.pop_back();
  CHECK_THROWS(parse_params(fixtures::text_of(short_table), "test"));

  Params uneven = fixtures::rounded();
  uneven.limit_out_mv.pop_back();
  CHECK_THROWS(parse_params(fixtures::text_of(uneven), "test"));
}

TEST(params_twice_given_fails) {
  CHECK_THROWS(parse_params(fixtures::text_of(fixtures::rounded()) + "pole_ps 40\n", "test"));
}

TEST(params_falling_curve_fails) {
  Params bent = fixtures::rounded();
  std::swap(bent.limit_in_mv[3], bent.limit_in_mv[4]);
  CHECK_THROWS(parse_params(fixtures::text_of(bent), "test"));
}

TEST(params_set_overrides) {
  Params params = fixtures::rounded();
  set_param(params, "slicer_offset_mv=3,-2,0,0");
  CHECK_NEAR(params.slicer_offset_mv[0], 3, 0);
  CHECK_NEAR(params.slicer_offset_mv[1], -2, 0);
  set_param(params, "noise_input_ua=0.7");
  CHECK_NEAR(params.noise_input_ua, 0.7, 0);

  CHECK_THROWS(set_param(params, "slicer_offset_mv=3,-2,0"));
  CHECK_THROWS(set_param(params, "slicer_offset_mv=3,-2,0,"));
  CHECK_THROWS(set_param(params, "noise_input=0.7"));
  CHECK_THROWS(set_param(params, "gain_pre="));
  CHECK_THROWS(set_param(params, "gain_pre"));
}

TEST(params_decision_delays_read_and_optional) {
  std::string text = fixtures::text_of(fixtures::rounded());
  Params without = parse_params(text, "test");
  CHECK_NEAR(without.decision_rise_ps, 0, 0);
  Params with = parse_params(text + "decision_rise_ps 38.5\ndecision_fall_ps 41\n", "test");
  CHECK_NEAR(with.decision_rise_ps, 38.5, 0);
  CHECK_NEAR(with.decision_fall_ps, 41, 0);
  CHECK_THROWS(parse_params(text + "decision_rise_ps 38.5 39\n", "test"));
}
