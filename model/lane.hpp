// The lane's slicers, sampled one rx_bits group at a time
#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "frontend.hpp"
#include "phase.hpp"
#include "random.hpp"

namespace quelor {

// slicer indices of the 2 Gb/s lane, while the variant's data slicers D0 to D3 are 0 to 3
enum SlicerId { kD0 = 0, kD1 = 1, kE0 = 2, kE1 = 3 };

struct Codes {
  int dac = 128;
  int trim0 = kTrimMid;
  int trim1 = kTrimMid;
  int trim2 = kTrimMid;
  int trim3 = kTrimMid;

  int trim(int data_slicer) const;
  void set_trim(int data_slicer, int code);
};

// A board sinusoid on both supplies. Without one, vddc carries vddc_ripple_mvpp at the word
// clock's frequency and the input carries nothing.
struct Ripple {
  bool board = false;
  double mvpp = 0;
  double mhz = 0;
  double vddc_gain = 0;
  double vddc_phase_deg = 0;
  double input_ua_per_mv = 0;
  double input_phase_deg = 0;
};

struct LaneOptions {
  bool noise = true;
  bool jitter = true;
  uint64_t seed = 1;
  Ripple ripple;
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
  double kick_mv = 0;     // the kickback of the decision just before it, in input_mv
};

// One rx_bits group: bit 2k holds slicer k's sample of period 2m - lag, bit 2k+1 that of 2m+1 - lag.
// The samples are in rx_bits order.
struct Group {
  uint16_t rx = 0;
  std::vector<Sample> samples;
};

class Lane {
 public:
  Lane(const Params& params, BitStream& bits, const LaneOptions& options);

  Group sample_group(long group, long data_code, long edge_code, const Codes& codes);

  // one decision alone, without any kickback
  Sample sample(int slicer, long period, long code, const Codes& codes);

  // the decision instant without random jitter, moved by the clock path's response to vddc
  double instant_ps(int slicer, long period, long code) const;

  // vddc's deviation from its mean (mV) and the clock path's delay change it makes (ps)
  double vddc_mv(double t_ps) const;
  double supply_shift_ps(double t_ps) const;

  // the data bit that a sample at this instant decides, -1 before bit 0
  long bit_at(double instant_ps);

  // probability that a data sample decides wrongly, over the stated noise and jitter
  double error_probability(double instant_ps, int slicer, int sent, const Codes& codes, double kick_mv = 0);

  // a data slicer's whole threshold referred to the TIA output: DAC, offset and trim, back through the curve
  double referred_threshold_mv(int slicer, const Codes& codes) const;

  int trim_of(int slicer, const Codes& codes) const;
  double dac_threshold_mv(int code) const;

  Frontend& frontend() { return frontend_; }
  const LaneOptions& options() const { return options_; }

 private:
  // random terms of one decision, drawn in this order
  struct Draws {
    double jitter_ps = 0;
    double front_mv = 0;
    double slicer_mv = 0;
  };
  Draws draw();
  Sample decide(int slicer, long period, long code, const Codes& codes, const Draws& draws, double kick_mv);

  double probability_for_window(const std::vector<double>& window, double dac, double threshold,
                                int sent) const;

  const Params& params_;
  BitStream& bits_;
  Frontend frontend_;
  LaneOptions options_;
  InstantTable rise_;
  InstantTable fall_;
  Rng rng_;

  // each slicer's table, its shift from that table's instant, and whether it takes the edge code
  std::vector<const InstantTable*> table_;
  std::vector<double> shift_ps_;
  std::vector<bool> edge_code_;

  // a group's sample indices in time order, and the last decision for the next one's kickback
  std::vector<int> time_order_;
  bool has_last_ = false;
  bool last_decision_ = false;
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
