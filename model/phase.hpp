// Unwrapped interpolator phase and the decision instants of each code
#pragma once

#include <vector>

#include "params.hpp"

namespace quelor {

// Decision instants of one clock edge for every unwrapped code. The table is
// unwrapped once at load, so code 64 lies one period after code 0.
class InstantTable {
 public:
  InstantTable(const std::vector<double>& instants, double period_ps, const char* name);

  // shift the whole table by whole periods so that code 0 lies within half a period of `target`
  void align_to(double target);

  double at(long code) const;

  // how far 64 codes move the instant, one period for a working interpolator
  double winding_ps() const { return winding_ps_; }

 private:
  std::vector<double> unwrapped_;
  double period_ps_;
  double winding_ps_ = 0;
};

// The codes the logic drives, tracked as unwrapped integers: 63 -> 0 is one
// step forward and 0 -> 63 one step back.
class PhaseTracker {
 public:
  explicit PhaseTracker(long data_code = 0) : data_(data_code) {}

  void update(int data_code, int edge_code);
  void hold(long data_code, long edge_code) { data_ = data_code; edge_ = edge_code; }

  long data() const { return data_; }
  long edge() const { return edge_; }

 private:
  long data_;
  long edge_ = 16;
};

// step from a wrapped code to the nearest unwrapped code
long unwrap_code(long previous, int wrapped);

// mean of unwrapped codes, wrapped once at the end into [0, 64)
double wrapped_mean(const std::vector<long>& codes);

}  // namespace quelor
