// Sent bits and their boundaries in time
#pragma once

#include <functional>
#include <vector>

namespace quelor {

class Prbs7 {
 public:
  explicit Prbs7(int seed = 0x7F);
  int next();

 private:
  int state_;
};

struct StimulusOptions {
  double amplitude_ua = 10.0;  // peak to peak
  double average_ua = 10.0;
  double ppm = 0.0;
  double sj_ui_pp = 0.0;
  double sj_mhz = 2.0;
  double start_ps = 0.0;  // boundary of bit 0
};

// Bit k spans [t_k, t_k+1) with t_k = k UI (1 + ppm) + SJ(t_k) + start. Bits and
// boundaries are made on demand and kept in a ring, so a run of any length
// holds only the recent past.
class BitStream {
 public:
  using Source = std::function<int(long)>;

  BitStream(const StimulusOptions& options, double ui_ps, Source source = {});

  int bit(long k);
  double boundary(long k);

  // largest k with t_k <= t, or -1 before bit 0
  long index_at(double t);

  double ui_ps() const { return ui_ps_; }
  const StimulusOptions& options() const { return options_; }

 private:
  void extend_to(long k);
  double solve_boundary(long k) const;

  StimulusOptions options_;
  double ui_ps_;
  double period_ps_;  // UI stretched by the frequency offset
  Source source_;
  Prbs7 prbs_;
  long made_ = 0;  // bits 0 .. made_ - 1 exist
  std::vector<int> bits_;
  std::vector<double> boundaries_;
};

}  // namespace quelor
