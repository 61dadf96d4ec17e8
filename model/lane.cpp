#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace quelor {

namespace {

// Gauss-Hermite nodes and weights, seven points
constexpr double kNodes[] = {-2.6519613568352334, -1.6735516287674714, -0.8162878828589647, 0.0,
                             0.8162878828589647,  1.6735516287674714,  2.6519613568352334};
constexpr double kWeights[] = {0.0009717812450995192, 0.05451558281912703, 0.4256072526101278,
                               0.8102646175568073,    0.4256072526101278,  0.05451558281912703,
                               0.0009717812450995192};

}  // namespace

double normal_cdf(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

int Codes::trim(int data_slicer) const {
  switch (data_slicer) {
    case 0: return trim0;
    case 1: return trim1;
    case 2: return trim2;
    case 3: return trim3;
  }
  throw ModelError("no data slicer " + std::to_string(data_slicer));
}

void Codes::set_trim(int data_slicer, int code) {
  switch (data_slicer) {
    case 0: trim0 = code; return;
    case 1: trim1 = code; return;
    case 2: trim2 = code; return;
    case 3: trim3 = code; return;
  }
  throw ModelError("no data slicer " + std::to_string(data_slicer));
}

Lane::Lane(const Params& params, BitStream& bits, const LaneOptions& options)
    : params_(params),
      bits_(bits),
      frontend_(params, bits),
      options_(options),
      rise_(params.instant_rise_ps, params.period_ps(), "instant_rise_ps"),
      fall_(params.instant_fall_ps, params.period_ps(), "instant_fall_ps"),
      rng_(options.seed) {
  const Ripple& ripple = options.ripple;
  if (ripple.board)
    frontend_.set_input_current(0.5 * ripple.input_ua_per_mv * ripple.mvpp, ripple.mhz, ripple.input_phase_deg);

  // the ckb slicer decides half a period after the ck slicer of the same period
  const double period = params.period_ps(), half = 0.5 * period;
  fall_.align_to(rise_.at(0) + half);

  // Every other slicer is its interpolator's rising or falling table plus its place and skew. At
  // 2 Gb/s the edge slicers take the edge code, which already carries their half UI.
  for (int slicer = 0; slicer < params.slicers(); ++slicer) {
    double place = params.slicer_place_ui[slicer] * params.ui_ps;
    bool falling = place >= half - 1e-9 * period;
    bool edge = !params.is_data(slicer) && params.edge_offset_codes() != 0;
    double shift = place - (falling ? half : 0.0) + params.slicer_skew_ps[slicer];
    if (edge) shift -= params.edge_offset_codes() * period / params.pi_codes;
    table_.push_back(falling ? &fall_ : &rise_);
    shift_ps_.push_back(shift);
    edge_code_.push_back(edge);
  }

  // The lags make each group one stretch of time, so the kickback carries over from the last
  // sample of one group to the first of the next.
  std::vector<double> key;
  for (int index = 0; index < params.group_bits(); ++index) {
    int slicer = index / 2;
    key.push_back((index % 2 - params.slicer_lag[slicer]) * period + params.slicer_place_ui[slicer] * params.ui_ps);
    time_order_.push_back(index);
  }
  std::stable_sort(time_order_.begin(), time_order_.end(), [&key](int a, int b) { return key[a] < key[b]; });
}

double Lane::instant_ps(int slicer, long period, long code) const {
  double instant = period * params_.period_ps() + table_[slicer]->at(code) + shift_ps_[slicer];
  if (params_.clock_ps_per_mv != 0.0) instant += supply_shift_ps(instant);
  return instant;
}

double Lane::vddc_mv(double t_ps) const {
  const Ripple& ripple = options_.ripple;
  if (ripple.board) {
    double phase = 2 * M_PI * ripple.mhz * 1e-6 * t_ps + ripple.vddc_phase_deg * M_PI / 180;
    return 0.5 * ripple.vddc_gain * ripple.mvpp * std::sin(phase);
  }
  return 0.5 * params_.vddc_ripple_mvpp * std::sin(2 * M_PI * params_.word_clock_mhz() * 1e-6 * t_ps);
}

double Lane::supply_shift_ps(double t_ps) const { return params_.clock_ps_per_mv * vddc_mv(t_ps); }

long Lane::bit_at(double instant_ps) {
  return bits_.index_at(instant_ps - frontend_.centre_delay_ps() + 0.5 * params_.ui_ps);
}

int Lane::trim_of(int slicer, const Codes& codes) const {
  return params_.is_data(slicer) ? codes.trim(slicer) : kTrimMid;
}

double Lane::dac_threshold_mv(int code) const {
  if (code < 0 || code >= kDacCodes) throw ModelError("DAC code out of range: " + std::to_string(code));
  return params_.dac_mv[code];
}

double Lane::referred_threshold_mv(int slicer, const Codes& codes) const {
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes));
  const auto& out = params_.limit_out_mv;
  if (threshold <= out.front() || threshold >= out.back())
    throw ModelError("slicer threshold lies beyond the limiter's output range");

  double low = params_.limit_in_mv.front(), high = params_.limit_in_mv.back();
  for (int step = 0; step < 80; ++step) {
    double middle = 0.5 * (low + high);
    (frontend_.limiter_mv(middle) >= threshold ? high : low) = middle;
  }
  return dac_threshold_mv(codes.dac) + 0.5 * (low + high) / params_.gain_pre;
}

Lane::Draws Lane::draw() {
  Draws draws;
  if (options_.jitter) draws.jitter_ps = params_.jitter_rms_ps * rng_.normal();
  if (options_.noise) draws.front_mv = frontend_.front_noise_rms_mv() * rng_.normal();
  if (options_.noise) draws.slicer_mv = params_.noise_slicer_mv * rng_.normal();
  return draws;
}

Sample Lane::decide(int slicer, long period, long code, const Codes& codes, const Draws& draws, double kick_mv) {
  Sample result;
  result.slicer = slicer;
  result.period = period;
  result.instant_ps = instant_ps(slicer, period, code);

  auto window = frontend_.window_mv(result.instant_ps + draws.jitter_ps);
  double input = frontend_.slicer_input_mv(window, draws.front_mv, dac_threshold_mv(codes.dac));
  if (kick_mv != 0.0) input += kick_mv;
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes));
  result.decision = Frontend::slicer(input, draws.slicer_mv, threshold);
  result.input_mv = input;
  result.threshold_mv = threshold;
  result.kick_mv = kick_mv;

  if (params_.is_data(slicer)) {
    result.bit = bit_at(result.instant_ps);
    if (result.bit >= 0) result.sent = bits_.bit(result.bit);
    result.signal_mv = draws.jitter_ps == 0.0 ? window[0] : frontend_.signal_mv(result.instant_ps);
  }
  return result;
}

Sample Lane::sample(int slicer, long period, long code, const Codes& codes) {
  return decide(slicer, period, code, codes, draw(), 0.0);
}

Group Lane::sample_group(long group, long data_code, long edge_code, const Codes& codes) {
  const long even = 2 * group;
  const int count = params_.group_bits();

  // draws in rx_bits order, so a seed repeats whatever the kickback
  std::vector<Draws> draws(count);
  for (auto& each : draws) each = draw();

  Group result;
  result.samples.resize(count);
  for (int index : time_order_) {
    int slicer = index / 2;
    long period = even + index % 2 - params_.slicer_lag[slicer];
    long code = edge_code_[slicer] ? edge_code : data_code;
    double kick = 0.0;
    if (params_.kickback_mv != 0.0 && has_last_) kick = last_decision_ ? params_.kickback_mv : -params_.kickback_mv;
    Sample& sample = result.samples[index];
    sample = decide(slicer, period, code, codes, draws[index], kick);
    has_last_ = true;
    last_decision_ = sample.decision;
    if (sample.decision) result.rx |= static_cast<uint16_t>(1u << index);
  }
  return result;
}

double Lane::probability_for_window(const std::vector<double>& window, double dac, double threshold,
                                    int sent) const {
  const double front = options_.noise ? frontend_.front_noise_rms_mv() : 0.0;
  const double slicer = options_.noise ? params_.noise_slicer_mv : 0.0;
  auto excess = [&](double noise) { return frontend_.slicer_input_mv(window, noise, dac) - threshold; };

  if (front == 0.0) {
    double z = excess(0.0);
    if (slicer == 0.0) return (z > 0) == (sent == 1) ? 0.0 : 1.0;
    return sent ? normal_cdf(-z / slicer) : normal_cdf(z / slicer);
  }

  // n_front at which the slicer input meets the threshold, if it does within the bracket
  double bound = std::max(100.0 * front, 200.0);
  double low = -bound, high = bound;
  if (excess(low) >= 0) return sent ? 0.0 : 1.0;
  if (excess(high) <= 0) return sent ? 1.0 : 0.0;
  for (int step = 0; step < 60 && high - low > 1e-6 * front; ++step) {
    double middle = 0.5 * (low + high);
    (excess(middle) > 0 ? high : low) = middle;
  }
  double crossing = 0.5 * (low + high);

  // the slicer's own noise, referred ahead of the limiter through its slope at the crossing
  double step = 0.01 * front;
  double slope = (excess(crossing + step) - excess(crossing - step)) / (2 * step);
  double total = front;
  if (slicer > 0) {
    if (slope <= 0) return 0.5;
    total = std::hypot(front, slicer / slope);
  }
  return sent ? normal_cdf(crossing / total) : normal_cdf(-crossing / total);
}

double Lane::error_probability(double instant_ps, int slicer, int sent, const Codes& codes, double kick_mv) {
  double dac = dac_threshold_mv(codes.dac);
  double threshold = frontend_.slicer_threshold_mv(slicer, trim_of(slicer, codes)) - kick_mv;
  double jitter = options_.jitter ? params_.jitter_rms_ps : 0.0;
  if (jitter == 0.0) return probability_for_window(frontend_.window_mv(instant_ps), dac, threshold, sent);

  double sum = 0;
  for (int node = 0; node < 7; ++node) {
    auto window = frontend_.window_mv(instant_ps + std::sqrt(2.0) * jitter * kNodes[node]);
    sum += kWeights[node] * probability_for_window(window, dac, threshold, sent);
  }
  return sum / std::sqrt(M_PI);
}

Eye inner_eye(const std::vector<EyeSample>& samples) {
  const double inf = std::numeric_limits<double>::infinity();
  double lowest_one = inf, highest_zero = -inf, margin = inf;
  for (const auto& sample : samples) {
    if (sample.sent) {
      lowest_one = std::min(lowest_one, sample.input_mv);
      margin = std::min(margin, sample.input_mv - sample.threshold_mv);
    } else {
      highest_zero = std::max(highest_zero, sample.input_mv);
      margin = std::min(margin, sample.threshold_mv - sample.input_mv);
    }
  }
  if (lowest_one == inf || highest_zero == -inf) throw ModelError("eye needs both ones and zeros");
  return {lowest_one - highest_zero, margin};
}


double worst_magnitude(const std::vector<double>& values) {
  if (values.empty()) throw ModelError("worst of no values");
  double worst = 0;
  for (double value : values) worst = std::max(worst, std::fabs(value));
  return worst;
}

}  // namespace quelor
