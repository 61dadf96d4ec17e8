#include "stimulus.hpp"

#include <cmath>

#include "params.hpp"

namespace quelor {

namespace {
constexpr long kRing = 1 << 13;
}

Prbs7::Prbs7(int seed) : state_(seed) {
  if (seed <= 0 || seed >= 128) throw ModelError("PRBS7 seed must be a nonzero 7-bit value");
}

// x^7 + x^6 + 1, oldest bit first, as the lane's stimulus
int Prbs7::next() {
  int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
  state_ = ((state_ << 1) | bit) & 0x7F;
  return bit;
}

BitStream::BitStream(const StimulusOptions& options, double ui_ps, Source source)
    : options_(options),
      ui_ps_(ui_ps),
      period_ps_(ui_ps * (1.0 + options.ppm * 1e-6)),
      source_(std::move(source)),
      bits_(kRing),
      boundaries_(kRing) {}

double BitStream::solve_boundary(long k) const {
  double nominal = k * period_ps_ + options_.start_ps;
  double amplitude = 0.5 * options_.sj_ui_pp * ui_ps_;
  double omega = 2.0 * M_PI * options_.sj_mhz * 1e-6;  // rad/ps
  double t = nominal;
  if (amplitude == 0.0) return t;

  // SJ moves slowly against one UI, so three fixed-point steps are exact to far below a femtosecond
  for (int step = 0; step < 3; ++step) t = nominal + amplitude * std::sin(omega * t);
  return t;
}

void BitStream::extend_to(long k) {
  if (k < made_ - kRing)
    throw ModelError("bit stream asked for bit " + std::to_string(k) + ", which has left its ring");
  while (made_ <= k) {
    long slot = made_ % kRing;
    bits_[slot] = source_ ? source_(made_) : prbs_.next();
    boundaries_[slot] = solve_boundary(made_);
    ++made_;
  }
}

int BitStream::bit(long k) {
  if (k < 0) throw ModelError("no bit before bit 0");
  extend_to(k);
  return bits_[k % kRing];
}

double BitStream::boundary(long k) {
  if (k < 0) return k * period_ps_ + options_.start_ps;
  if (k < made_ - kRing) return solve_boundary(k);
  extend_to(k);
  return boundaries_[k % kRing];
}

long BitStream::index_at(double t) {
  if (t < boundary(0)) return -1;
  long k = static_cast<long>(std::floor((t - options_.start_ps) / period_ps_));
  if (k < 0) k = 0;
  while (k > 0 && boundary(k) > t) --k;
  while (boundary(k + 1) <= t) ++k;
  return k;
}

}  // namespace quelor
