// The lane and the Verilated logic in one closed loop
#pragma once

#include <deque>
#include <memory>

#include "lane.hpp"
#include "logic.hpp"
#include "trace.hpp"

namespace quelor {

// codes held against the logic's loop outputs, where -1 leaves a code to the logic
struct Hold {
  int dac = -1;
  int pi = -1;
  int trim0 = -1;
  int trim1 = -1;
  int trim2 = -1;
  int trim3 = -1;

  int trim(int data_slicer) const;
};

struct SessionOptions {
  StimulusOptions stimulus;
  LaneOptions lane;
  Hold hold;
  BitStream::Source source;  // PRBS7 from 0x7F when empty
  TraceWriter* trace = nullptr;  // one row every word clock from reset when set
};

enum class Outcome { locked, timeout, limit };

struct LevelSums {
  double sum[2] = {0, 0};
  long count[2] = {0, 0};
  double mean(int level) const { return count[level] ? sum[level] / count[level] : 0.0; }
};

class Session {
 public:
  // rx_bits reach the logic one group after they are sampled, as through the demux register, at both rates
  static constexpr int kDemuxLatency = 1;
  static constexpr size_t kCodeHistory = 256;

  Session(const Params& params, const SessionOptions& options);

  // rst_n asserted for `cycles` groups, then released
  void reset(int cycles = 8);

  const Group& step();
  void step_forced(uint16_t rx_bits);

  Outcome run_until_lock(long limit_cycles);
  void run_words(long words);

  // model's own bit check and the error-probability sum, both off by default
  void set_counting(bool on) { counting_ = on; }
  void set_estimating(bool on) { estimating_ = on; }

  long cycles() const { return since_reset_; }
  long words() const { return words_; }
  long lock_cycle() const { return lock_cycle_; }
  long lock_drops() const { return lock_drops_; }
  double lock_us() const { return lock_cycle_ * params_.group_ps() * 1e-6; }

  const LogicPins& pins() const { return logic_.pins(); }
  const Codes& codes() const { return codes_; }
  long data_code() const { return phase_.data(); }
  long edge_code() const { return phase_.edge(); }
  const std::deque<long>& code_history() const { return code_history_; }
  const Group& last_group() const { return last_group_; }

  long checked_bits() const { return checked_bits_; }
  long bit_errors() const { return bit_errors_; }
  const LevelSums& levels(int data_slicer) const { return levels_.at(data_slicer); }
  double probability_sum() const { return probability_sum_; }
  long estimated_bits() const { return estimated_bits_; }

  Lane& lane() { return lane_; }
  Logic& logic() { return logic_; }
  BitStream& bits() { return bits_; }
  const Params& params() const { return params_; }

 private:
  void clock_logic(uint16_t rx_bits);
  void take_codes(const LogicPins& pins);
  void account(const Group& group, const Codes& codes);
  void trace_word(const LogicPins& pins);

  const Params& params_;
  SessionOptions options_;
  BitStream bits_;
  Lane lane_;
  Logic logic_;
  PhaseTracker phase_;
  Codes codes_;
  Group last_group_;

  std::deque<uint16_t> pipeline_;
  long group_ = 0;
  long since_reset_ = 0;
  bool in_reset_ = true;
  long words_ = 0;
  bool last_word_clock_ = false;
  bool last_locked_ = false;
  long lock_cycle_ = -1;
  long lock_drops_ = 0;
  std::deque<long> code_history_;

  bool counting_ = false;
  bool estimating_ = false;
  long checked_bits_ = 0;
  long bit_errors_ = 0;
  std::vector<LevelSums> levels_;
  double probability_sum_ = 0;
  long estimated_bits_ = 0;
};

}  // namespace quelor
