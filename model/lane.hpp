// The four slicers of the lane, sampled one clk500 group at a time
#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "frontend.hpp"
#include "phase.hpp"
#include "random.hpp"

namespace quelor {

enum SlicerId { kD0 = 0, kD1 = 1, kE0 = 2, kE1 = 3 };  // the order of slicer_offset_mv

struct Codes {
  int dac = 128;
  int trim0 = kTrimMid;
  int trim1 = kTrimMid;
};

struct LaneOptions {
  bool noise = true;
  bool jitter = true;
  uint64_t seed = 1;
};

struct Sample {
  int slicer = 0;
  long period = 0;
  double instant_ps = 0;  // without random jitter
  bool decision = false;
  long bit = -1;          // data samples: the sent bit it decides, -1 before bit 0 or for edges
  int sent = 0;
  double signal_mv = 0;   // noiseless x at the instant
  double input_mv = 0;    // v at the slicer input, before the slicer's own noise
  double threshold_mv = 0;
};

// one clk500 group in rx_bits order: D0 of periods 2m and 2m+1, D1 of 2m-1 and 2m, E0 and E1 likewise
struct Group {
  uint8_t rx = 0;
  std::array<Sample, 8> samples;
};

class Lane {
 public:
  Lane(const Params& params, BitStream& bits, const LaneOptions& options);

  Group sample_group(long group, long data_code, long edge_code, const Codes& codes);
  Sample sample(int slicer, long period, long code, const Codes& codes);

  double instant_ps(int slicer, long period, long code) const;

  // the data bit that a sample at this instant decides, -1 before bit 0
  long bit_at(double instant_ps);

  // probability that a data sample decides wrongly, over the stated noise and jitter
  double error_probability(double instant_ps, int slicer, int sent, const Codes& codes);

  // a data slicer's whole threshold referred to the TIA output: DAC, offset and trim, back through the curve
  double referred_threshold_mv(int slicer, const Codes& codes) const;

  int trim_of(int slicer, const Codes& codes) const;
  double dac_threshold_mv(int code) const;

  Frontend& frontend() { return frontend_; }
  const LaneOptions& options() const { return options_; }

 private:
  // random terms of one decision
  double jitter_ps();
  double front_noise_mv();
  double slicer_noise_mv();

  double probability_for_window(const std::vector<double>& window, double dac, double threshold,
                                int sent) const;

  const Params& params_;
  BitStream& bits_;
  Frontend frontend_;
  LaneOptions options_;
  InstantTable rise_;
  InstantTable fall_;
  Rng rng_;
};

struct EyeSample {
  double input_mv = 0;
  int sent = 0;
  double threshold_mv = 0;
};

struct Eye {
  double inner_mv = 0;   // lowest one minus highest zero
  double margin_mv = 0;  // smallest distance of a sample from its own threshold, negative for a wrong decision
};

Eye inner_eye(const std::vector<EyeSample>& samples);

// largest magnitude of a list, so the worst of several residuals
double worst_magnitude(const std::vector<double>& values);

double normal_cdf(double z);

}  // namespace quelor
