// Unwrapped interpolator phase and the decision instants of each code
#pragma once

#include <vector>

#include "params.hpp"

namespace quelor {

// Decision instants of one clock edge for every unwrapped code. The table is
// unwrapped once at load, so code N lies one period after code 0.
class InstantTable {
 public:
  InstantTable(const std::vector<double>& instants, double period_ps, const char* name);

  // shift the whole table by whole periods so that code 0 lies within half a period of `target`
  void align_to(double target);

  double at(long code) const;

  // how far a whole turn of codes moves the instant, one period for a working interpolator
  double winding_ps() const { return winding_ps_; }
  long codes() const { return static_cast<long>(unwrapped_.size()); }

 private:
  std::vector<double> unwrapped_;
  double period_ps_;
  double winding_ps_ = 0;
};

// The codes the logic drives, tracked as unwrapped integers: 63 -> 0 is one
// step forward and 0 -> 63 one step back (127 -> 0 with 128 codes).
class PhaseTracker {
 public:
  explicit PhaseTracker(long data_code = 0, int codes = kPiCodes) : data_(data_code), codes_(codes) {}

  void update(int data_code, int edge_code);
  void hold(long data_code, long edge_code) { data_ = data_code; edge_ = edge_code; }

  long data() const { return data_; }
  long edge() const { return edge_; }

 private:
  long data_;
  int codes_;
  long edge_ = 16;
};

// step from a wrapped code to the nearest unwrapped code
long unwrap_code(long previous, int wrapped, int codes = kPiCodes);

// mean of unwrapped codes, wrapped once at the end into [0, codes)
double wrapped_mean(const std::vector<long>& unwrapped, int codes = kPiCodes);

}  // namespace quelor
