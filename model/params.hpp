// Parameter file of the model, one item a line
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace quelor {

struct ModelError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int kDacCodes = 256;
constexpr int kPiCodes = 64;  // the 2 Gb/s interpolator; the variant's has 128
constexpr int kTrimMid = 32;
constexpr int kSlicers = 4;
constexpr int kMaxDataSlicers = 4;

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

  // the rate's structure, with the 2 Gb/s lane's values when the file leaves them out
  int pi_codes = kPiCodes;
  std::vector<std::string> slicer_names = {"D0", "D1", "E0", "E1"};
  std::vector<double> slicer_place_ui = {0, 1, 0.5, 1.5};
  std::vector<int> slicer_lag = {0, 1, 0, 1};
  std::vector<double> slicer_skew_ps = {0, 0, 0, 0};

  // kickback and supply
  double kickback_mv = 0;
  double clock_ps_per_mv = 0;
  double vddc_ripple_mvpp = 10;

  // a data slicer's decision after its clock's crossing, rising and falling sense; the lane bench
  // reads them to place its eye, and the model's instants already hold them
  double decision_rise_ps = 0;
  double decision_fall_ps = 0;

  int slicers() const { return static_cast<int>(slicer_names.size()); }
  int data_slicers() const { return slicers() / 2; }
  bool is_data(int slicer) const { return slicer_names.at(slicer)[0] == 'D'; }
  bool quarter_rate() const { return slicers() == 8; }

  // the 2 Gb/s logic drives the edge interpolator a quarter turn past the data one, while the
  // variant's four interpolators share one code
  int edge_offset_codes() const { return quarter_rate() ? 0 : pi_codes / 4; }

  // data-clock period, one UI for every data slicer
  double period_ps() const { return data_slicers() * ui_ps; }

  // one rx_bits group: two samples of every slicer
  double group_ps() const { return 2.0 * period_ps(); }
  int group_bits() const { return 2 * slicers(); }
  double word_clock_mhz() const { return 1e6 / (16.0 * ui_ps); }
  double zt_mv_per_ua() const { return zt_ohm * 1e-3; }
};

// the slicer names, places and lags that each logic build expects
Params rate_structure(bool quarter_rate);

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

// "key=v1,v2,..." replaces one item, as the command line's --set does
void set_param(Params& params, const std::string& assignment);

void check_params(const Params& params);

}  // namespace quelor
