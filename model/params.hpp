// Parameter file of the model, one item a line
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace quelor {

struct ModelError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Params {
  std::string corner;
  double ui_ps = 0;
  double grid_ps = 0;
  double zt_ohm = 0;
  std::vector<double> pulse_mv;
  double gain_pre = 0;
  std::vector<double> limit_in_mv;
  std::vector<double> limit_out_mv;
  double pole_ps = 0;
  std::vector<double> dac_mv;
  double trim_step_mv = 0;
  std::vector<double> slicer_offset_mv;
  std::vector<double> instant_rise_ps;
  std::vector<double> instant_fall_ps;
  double noise_input_ua = 0;
  double noise_slicer_mv = 0;
  double jitter_rms_ps = 0;

  double period_ps() const { return 2.0 * ui_ps; }
  double zt_mv_per_ua() const { return zt_ohm * 1e-3; }
};

constexpr int kDacCodes = 256;
constexpr int kPiCodes = 64;
constexpr int kTrimMid = 32;
constexpr int kSlicers = 4;

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

// "key=v1,v2,..." replaces one item, as the command line's --set does
void set_param(Params& params, const std::string& assignment);

void check_params(const Params& params);

}  // namespace quelor
