// Runs every registered model test
#include <cmath>
#include <cstdio>
#include <sstream>

#include "check.hpp"

namespace fixtures {

using quelor::Params;

static void common(Params& params) {
  params.corner = "tt";
  params.ui_ps = 500;
  params.grid_ps = 5;
  params.zt_ohm = 890.2;
  params.gain_pre = 33.1;
  params.trim_step_mv = 0.65;
  params.slicer_offset_mv = {0, 0, 0, 0};
  for (int code = 0; code < quelor::kDacCodes; ++code)
    params.dac_mv.push_back(params.zt_mv_per_ua() * 10.0 + 0.44 * (code - 128));
}

Params flat(double pole_ps) {
  Params params;
  common(params);
  for (int index = 0; index < 200; ++index) params.pulse_mv.push_back(index < 100 ? params.zt_mv_per_ua() : 0.0);
  params.limit_in_mv = {-2000, 2000};
  params.limit_out_mv = {-2000, 2000};
  params.pole_ps = pole_ps;

  // D0 of period n decides 400 ps into bit 2n, on the flat top and clear of the pole's memory
  for (int code = 0; code < quelor::kPiCodes; ++code) {
    params.instant_rise_ps.push_back(std::fmod(400.0 + 1000.0 / 64 * code, 1000.0));
    params.instant_fall_ps.push_back(std::fmod(900.0 + 1000.0 / 64 * code, 1000.0));
  }
  params.noise_input_ua = 0;
  params.noise_slicer_mv = 0;
  params.jitter_rms_ps = 0;
  return params;
}

Params rounded() {
  Params params;
  common(params);
  const double sigma = 120, delay = 400;
  for (int index = 0; index < 600; ++index) {
    double t = index * params.grid_ps;
    double rise = std::erf((t - delay) / (sigma * std::sqrt(2.0)));
    double fall = std::erf((t - delay - params.ui_ps) / (sigma * std::sqrt(2.0)));
    params.pulse_mv.push_back(params.zt_mv_per_ua() * 0.5 * (rise - fall));
  }
  for (int index = 0; index <= 40; ++index) {
    double input = -400 + 20.0 * index;
    params.limit_in_mv.push_back(input);
    params.limit_out_mv.push_back(120 * std::tanh(input / 80));
  }
  params.pole_ps = 45;

  // code 0 puts D0 on the peak of bit 2n
  for (int code = 0; code < quelor::kPiCodes; ++code) {
    params.instant_rise_ps.push_back(std::fmod(650.0 + 1000.0 / 64 * code, 1000.0));
    params.instant_fall_ps.push_back(std::fmod(150.0 + 1000.0 / 64 * code, 1000.0));
  }
  params.noise_input_ua = 0.506;
  params.noise_slicer_mv = 0.5;
  params.jitter_rms_ps = 2.0;
  return params;
}

Params quarter() {
  Params params = rounded();
  const Params structure = quelor::rate_structure(true);
  params.ui_ps = 312.5;
  params.pi_codes = structure.pi_codes;
  params.slicer_names = structure.slicer_names;
  params.slicer_place_ui = structure.slicer_place_ui;
  params.slicer_lag = structure.slicer_lag;
  params.slicer_skew_ps = structure.slicer_skew_ps;
  params.slicer_offset_mv.assign(8, 0.0);

  // a one-UI pulse of 312.5 ps with the same edges
  params.pulse_mv.clear();
  const double sigma = 70, delay = 300;
  for (int index = 0; index < 400; ++index) {
    double t = index * params.grid_ps;
    double rise = std::erf((t - delay) / (sigma * std::sqrt(2.0)));
    double fall = std::erf((t - delay - params.ui_ps) / (sigma * std::sqrt(2.0)));
    params.pulse_mv.push_back(params.zt_mv_per_ua() * 0.5 * (rise - fall));
  }

  // code 0 puts D0 on the peak of its bit, 1250 ps a turn
  params.instant_rise_ps.clear();
  params.instant_fall_ps.clear();
  for (int code = 0; code < params.pi_codes; ++code) {
    params.instant_rise_ps.push_back(std::fmod(460.0 + 1250.0 / 128 * code, 1250.0));
    params.instant_fall_ps.push_back(std::fmod(460.0 + 625.0 + 1250.0 / 128 * code, 1250.0));
  }
  return params;
}

static std::string join(const std::vector<double>& values) {
  std::ostringstream text;
  text.precision(17);
  for (double value : values) text << " " << value;
  return text.str();
}

std::string text_of(const Params& params) {
  std::ostringstream text;
  text.precision(17);
  text << "# test parameters\n"
       << "corner " << params.corner << "\n"
       << "ui_ps " << params.ui_ps << "\n"
       << "grid_ps " << params.grid_ps << "   # comment after a value\n"
       << "\n"
       << "zt_ohm " << params.zt_ohm << "\n"
       << "pulse_mv" << join(params.pulse_mv) << "\n"
       << "gain_pre " << params.gain_pre << "\n"
       << "limit_in_mv" << join(params.limit_in_mv) << "\n"
       << "limit_out_mv" << join(params.limit_out_mv) << "\n"
       << "pole_ps " << params.pole_ps << "\n"
       << "dac_mv" << join(params.dac_mv) << "\n"
       << "trim_step_mv " << params.trim_step_mv << "\n"
       << "slicer_offset_mv" << join(params.slicer_offset_mv) << "\n"
       << "instant_rise_ps" << join(params.instant_rise_ps) << "\n"
       << "instant_fall_ps" << join(params.instant_fall_ps) << "\n"
       << "noise_input_ua " << params.noise_input_ua << "\n"
       << "noise_slicer_mv " << params.noise_slicer_mv << "\n"
       << "jitter_rms_ps " << params.jitter_rms_ps << "\n"
       << "pi_codes " << params.pi_codes << "\n"
       << "slicer_names";
  for (const auto& name : params.slicer_names) text << " " << name;
  std::vector<double> lags(params.slicer_lag.begin(), params.slicer_lag.end());
  text << "\n"
       << "slicer_place_ui" << join(params.slicer_place_ui) << "\n"
       << "slicer_lag" << join(lags) << "\n"
       << "slicer_skew_ps" << join(params.slicer_skew_ps) << "\n"
       << "kickback_mv " << params.kickback_mv << "\n"
       << "clock_ps_per_mv " << params.clock_ps_per_mv << "\n"
       << "vddc_ripple_mvpp " << params.vddc_ripple_mvpp << "\n";
  return text.str();
}

}  // namespace fixtures

int main() {
  int passed = 0, failed = 0;
  for (const auto& test : check::cases()) {
    try {
      test.body();
      ++passed;
      std::printf("pass %s\n", test.name);
    } catch (const std::exception& error) {
      ++failed;
      std::printf("FAIL %s: %s\n", test.name, error.what());
    }
  }
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
