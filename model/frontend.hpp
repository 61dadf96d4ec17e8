// Front end, last postamplifier stage and slicers
#pragma once

#include <vector>

#include "params.hpp"
#include "stimulus.hpp"

namespace quelor {

class Frontend {
 public:
  Frontend(const Params& params, BitStream& bits);

  // x(t), the noiseless signal at the TIA output (mV)
  double signal_mv(double t) const;

  // the signal over the pole's memory before t, newest first, on grid_ps
  std::vector<double> window_mv(double t) const;

  double front_noise_rms_mv() const { return params_.zt_mv_per_ua() * params_.noise_input_ua; }

  // a sinusoidal current at the front end's input, as the supplies' ripple refers there
  void set_input_current(double amplitude_ua, double mhz, double phase_deg);
  double input_current_ua(double t) const;

  // u = gain_pre (x + n_front - dac), the last stage's input (mV)
  double stage_input_mv(double signal, double front_noise, double dac_threshold) const;

  // the last stage's static curve, held at its end values
  double limiter_mv(double input) const;

  // v at the slicer input: the pole behind the curve, over a window with n_front held
  double slicer_input_mv(const std::vector<double>& window, double front_noise, double dac_threshold) const;

  // threshold of slicer 0..3 at its input (mV)
  double slicer_threshold_mv(int slicer, int trim) const;

  static bool slicer(double input, double slicer_noise, double threshold) {
    return input + slicer_noise > threshold;
  }

  // time after its bit boundary at which a bit is best seen
  double centre_delay_ps() const { return centre_delay_ps_; }
  double pulse_length_ps() const { return params_.grid_ps * (params_.pulse_mv.size() - 1); }

  const Params& params() const { return params_; }
  BitStream& bits() const { return bits_; }

 private:
  double pulse_mv(double age) const;

  const Params& params_;
  BitStream& bits_;
  std::vector<double> pole_weights_;
  double centre_delay_ps_ = 0;
  double uniform_step_ = 0;
  double current_ua_ = 0;
  double current_rad_per_ps_ = 0;
  double current_phase_rad_ = 0;
};

}  // namespace quelor
