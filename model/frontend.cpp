#include "frontend.hpp"

#include <algorithm>
#include <cmath>

namespace quelor {

Frontend::Frontend(const Params& params, BitStream& bits) : params_(params), bits_(bits) {
  // the pole's impulse response over six time constants, scaled to unit DC gain
  int taps = 1;
  if (params.pole_ps > 0) taps = static_cast<int>(std::ceil(6.0 * params.pole_ps / params.grid_ps)) + 1;
  double sum = 0;
  for (int tap = 0; tap < taps; ++tap) {
    double weight = params.pole_ps > 0 ? std::exp(-tap * params.grid_ps / params.pole_ps) : 1.0;
    pole_weights_.push_back(weight);
    sum += weight;
  }
  for (double& weight : pole_weights_) weight /= sum;

  // a curve on an even grid is looked up directly
  const auto& in = params.limit_in_mv;
  double step = (in.back() - in.front()) / (in.size() - 1);
  bool even = true;
  for (size_t i = 1; i < in.size(); ++i)
    if (std::fabs(in[i] - in[i - 1] - step) > 1e-9 * step) even = false;
  if (even) uniform_step_ = step;

  // middle of the pulse's span above half height: its peak for a rounded pulse, and still right for a flat one
  const auto& pulse = params.pulse_mv;
  double half = 0.5 * *std::max_element(pulse.begin(), pulse.end());
  long first = -1, last = -1;
  for (size_t index = 0; index < pulse.size(); ++index)
    if (pulse[index] >= half) {
      if (first < 0) first = static_cast<long>(index);
      last = static_cast<long>(index);
    }
  centre_delay_ps_ = params.grid_ps * 0.5 * (first + last);
}

double Frontend::pulse_mv(double age) const {
  if (age < 0) return 0.0;
  double position = age / params_.grid_ps;
  size_t index = static_cast<size_t>(position);
  if (index + 1 >= params_.pulse_mv.size()) return 0.0;
  double fraction = position - index;
  return params_.pulse_mv[index] + fraction * (params_.pulse_mv[index + 1] - params_.pulse_mv[index]);
}

void Frontend::set_input_current(double amplitude_ua, double mhz, double phase_deg) {
  current_ua_ = amplitude_ua;
  current_rad_per_ps_ = 2 * M_PI * mhz * 1e-6;
  current_phase_rad_ = phase_deg * M_PI / 180;
}

double Frontend::input_current_ua(double t) const {
  return current_ua_ * std::sin(current_rad_per_ps_ * t + current_phase_rad_);
}

double Frontend::signal_mv(double t) const {
  const double amplitude = bits_.options().amplitude_ua;
  double x = params_.zt_mv_per_ua() * bits_.options().average_ua;
  double length = pulse_length_ps();

  for (long k = bits_.index_at(t); k >= 0; --k) {
    double age = t - bits_.boundary(k);
    if (age >= length) break;
    x += (bits_.bit(k) - 0.5) * amplitude * pulse_mv(age);
  }
  if (current_ua_ != 0.0) x += params_.zt_mv_per_ua() * input_current_ua(t);
  return x;
}

std::vector<double> Frontend::window_mv(double t) const {
  const size_t taps = pole_weights_.size();
  const auto& pulse = params_.pulse_mv;
  const long length = static_cast<long>(pulse.size());
  const double grid = params_.grid_ps;
  const double amplitude = bits_.options().amplitude_ua;
  std::vector<double> window(taps, params_.zt_mv_per_ua() * bits_.options().average_ua);

  // Taps lie exactly one grid step apart, so each bit adds its pulse at one fixed fraction of a step.
  for (long k = bits_.index_at(t); k >= 0; --k) {
    double position = (t - bits_.boundary(k)) / grid;
    if (position - (taps - 1) >= length - 1) break;
    long newest = static_cast<long>(std::floor(position));
    double fraction = position - newest;
    double weight = (bits_.bit(k) - 0.5) * amplitude;
    for (size_t tap = 0; tap < taps; ++tap) {
      long index = newest - static_cast<long>(tap);
      if (index < 0) break;
      if (index + 1 >= length) continue;
      window[tap] += weight * (pulse[index] + fraction * (pulse[index + 1] - pulse[index]));
    }
  }

  // the current at each tap's own time, stepped back one grid a tap by rotation
  if (current_ua_ != 0.0) {
    double angle = current_rad_per_ps_ * t + current_phase_rad_;
    double sine = std::sin(angle), cosine = std::cos(angle);
    const double step_sin = std::sin(current_rad_per_ps_ * grid), step_cos = std::cos(current_rad_per_ps_ * grid);
    const double scale = params_.zt_mv_per_ua() * current_ua_;
    for (size_t tap = 0; tap < taps; ++tap) {
      window[tap] += scale * sine;
      double earlier_sin = sine * step_cos - cosine * step_sin;
      cosine = cosine * step_cos + sine * step_sin;
      sine = earlier_sin;
    }
  }
  return window;
}

double Frontend::stage_input_mv(double signal, double front_noise, double dac_threshold) const {
  return params_.gain_pre * (signal + front_noise - dac_threshold);
}

double Frontend::limiter_mv(double input) const {
  const auto& in = params_.limit_in_mv;
  const auto& out = params_.limit_out_mv;
  if (input <= in.front()) return out.front();
  if (input >= in.back()) return out.back();

  size_t upper;
  if (uniform_step_ > 0) {
    upper = static_cast<size_t>((input - in.front()) / uniform_step_) + 1;
    if (upper >= in.size()) upper = in.size() - 1;
  } else {
    upper = std::upper_bound(in.begin(), in.end(), input) - in.begin();
  }
  size_t lower = upper - 1;
  double fraction = (input - in[lower]) / (in[upper] - in[lower]);
  return out[lower] + fraction * (out[upper] - out[lower]);
}

double Frontend::slicer_input_mv(const std::vector<double>& window, double front_noise,
                                 double dac_threshold) const {
  if (window.size() < pole_weights_.size()) throw ModelError("signal window shorter than the pole's memory");
  double v = 0;
  for (size_t tap = 0; tap < pole_weights_.size(); ++tap)
    v += pole_weights_[tap] * limiter_mv(stage_input_mv(window[tap], front_noise, dac_threshold));
  return v;
}

double Frontend::slicer_threshold_mv(int slicer, int trim) const {
  return params_.slicer_offset_mv.at(slicer) + params_.trim_step_mv * (trim - kTrimMid);
}

}  // namespace quelor
