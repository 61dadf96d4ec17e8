#include "phase.hpp"

#include <cmath>
#include <string>

namespace quelor {

InstantTable::InstantTable(const std::vector<double>& instants, double period_ps, const char* name)
    : period_ps_(period_ps) {
  if (instants.size() != kPiCodes && instants.size() != 2 * kPiCodes)
    throw ModelError(std::string(name) + " needs 64 or 128 values");

  // Each code steps to the nearest copy of its instant. A healthy interpolator then winds once
  // round the period over all its codes. A broken one may wind zero or several times, and the
  // model runs it as it is so that its errors show.
  auto nearest = [period_ps](double value, double previous) {
    return value + period_ps * std::round((previous - value) / period_ps);
  };
  unwrapped_.push_back(std::fmod(std::fmod(instants[0], period_ps) + period_ps, period_ps));
  for (size_t code = 1; code < instants.size(); ++code)
    unwrapped_.push_back(nearest(instants[code], unwrapped_.back()));
  winding_ps_ = nearest(unwrapped_.front(), unwrapped_.back()) - unwrapped_.front();
}

void InstantTable::align_to(double target) {
  double shift = period_ps_ * std::round((target - unwrapped_.front()) / period_ps_);
  for (double& value : unwrapped_) value += shift;
}

double InstantTable::at(long code) const {
  const long count = codes();
  long wraps = code >= 0 ? code / count : -((-code + count - 1) / count);
  long index = code - wraps * count;
  return wraps * winding_ps_ + unwrapped_[index];
}

long unwrap_code(long previous, int wrapped, int codes) {
  long base = previous - (((previous % codes) + codes) % codes);
  long candidate = base + wrapped;
  if (candidate - previous > codes / 2) candidate -= codes;
  if (previous - candidate > codes / 2) candidate += codes;
  return candidate;
}

void PhaseTracker::update(int data_code, int edge_code) {
  data_ = unwrap_code(data_, data_code, codes_);

  // the edge interpolator is tracked against the data code, as the lane's retiming places its samples
  long offset = ((edge_code - data_code) % codes_ + codes_) % codes_;
  edge_ = data_ + offset;
}

double wrapped_mean(const std::vector<long>& unwrapped, int codes) {
  if (unwrapped.empty()) throw ModelError("mean of no codes");
  double sum = 0;
  for (long code : unwrapped) sum += code;
  double mean = sum / unwrapped.size();
  return mean - codes * std::floor(mean / codes);
}

}  // namespace quelor
