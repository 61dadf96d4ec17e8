#include "session.hpp"

namespace quelor {

int Hold::trim(int data_slicer) const {
  const int trims[] = {trim0, trim1, trim2, trim3};
  if (data_slicer < 0 || data_slicer >= kMaxDataSlicers) throw ModelError("no data slicer to hold");
  return trims[data_slicer];
}

Session::Session(const Params& params, const SessionOptions& options)
    : params_(params),
      options_(options),
      bits_(options.stimulus, params.ui_ps, options.source),
      lane_(params, bits_, options.lane),
      logic_(params.quarter_rate()),
      phase_(logic_.pins().data_code, params.pi_codes),
      pipeline_(kDemuxLatency, 0),
      levels_(params.data_slicers()) {
  const Hold& hold = options_.hold;
  if (hold.pi >= params.pi_codes) throw ModelError("--hold pi is beyond the interpolator's codes");
  phase_.update(logic_.pins().data_code, logic_.pins().edge_code);
  take_codes(logic_.pins());
  if (hold.pi >= 0) phase_.hold(hold.pi, hold.pi + params.edge_offset_codes());
}

void Session::take_codes(const LogicPins& pins) {
  const Hold& hold = options_.hold;
  const int logic_trims[] = {pins.trim0, pins.trim1, pins.trim2, pins.trim3};
  codes_.dac = hold.dac >= 0 ? hold.dac : pins.dac;
  for (int slicer = 0; slicer < kMaxDataSlicers; ++slicer)
    codes_.set_trim(slicer, hold.trim(slicer) >= 0 ? hold.trim(slicer) : logic_trims[slicer]);
}

void Session::reset(int cycles) {
  logic_.reset(true);
  in_reset_ = true;
  for (int cycle = 0; cycle < cycles; ++cycle) step();
  logic_.reset(false);
  in_reset_ = false;
  since_reset_ = 0;
  words_ = 0;
  lock_cycle_ = -1;
  last_locked_ = false;
  code_history_.clear();
}

const Group& Session::step() {
  Codes sampled_with = codes_;
  last_group_ = lane_.sample_group(group_, phase_.data(), phase_.edge(), codes_);
  pipeline_.push_back(last_group_.rx);
  uint16_t rx_bits = pipeline_.front();
  pipeline_.pop_front();

  clock_logic(rx_bits);
  account(last_group_, sampled_with);
  return last_group_;
}

void Session::step_forced(uint16_t rx_bits) { clock_logic(rx_bits); }

void Session::clock_logic(uint16_t rx_bits) {
  const LogicPins& pins = logic_.clock(rx_bits);
  ++group_;
  if (!in_reset_) ++since_reset_;

  const Hold& hold = options_.hold;
  if (hold.pi >= 0) phase_.hold(hold.pi, hold.pi + params_.edge_offset_codes());
  else phase_.update(pins.data_code, pins.edge_code);
  take_codes(pins);

  if (pins.word_clock && !last_word_clock_ && !in_reset_) {
    ++words_;
    code_history_.push_back(phase_.data());
    if (code_history_.size() > kCodeHistory) code_history_.pop_front();
    if (options_.trace) trace_word(pins);
  }
  last_word_clock_ = pins.word_clock;

  if (!in_reset_) {
    if (pins.locked && lock_cycle_ < 0) lock_cycle_ = since_reset_;
    if (!pins.locked && last_locked_) ++lock_drops_;
    last_locked_ = pins.locked;
  }
}

// The model never drives reg_addr off 0, so reg_rdata always holds the status register. Its
// state field therefore trails the pins by one word clock.
void Session::trace_word(const LogicPins& pins) {
  TraceRow row;
  row.time_us = since_reset_ * params_.group_ps() * 1e-6;
  row.dac = pins.dac;
  row.pi_code = pins.data_code;
  row.trims = {pins.trim0, pins.trim1, pins.trim2, pins.trim3};
  row.locked = pins.locked;
  row.timeout = pins.timeout;
  row.state = (pins.reg_rdata >> 4) & 0xF;
  options_.trace->write(row);
}

void Session::account(const Group& group, const Codes& codes) {
  if (!counting_ && !estimating_) return;
  const int data_samples = 2 * params_.data_slicers();
  for (int index = 0; index < data_samples; ++index) {
    const Sample& sample = group.samples[index];
    if (sample.bit < 0) continue;
    if (counting_) {
      ++checked_bits_;
      if (sample.decision != (sample.sent == 1)) ++bit_errors_;
      LevelSums& level = levels_[sample.slicer];
      level.sum[sample.sent] += sample.signal_mv;
      ++level.count[sample.sent];
    }
    if (estimating_) {
      probability_sum_ +=
          lane_.error_probability(sample.instant_ps, sample.slicer, sample.sent, codes, sample.kick_mv);
      ++estimated_bits_;
    }
  }
}

Outcome Session::run_until_lock(long limit_cycles) {
  long stop = since_reset_ + limit_cycles;
  while (since_reset_ < stop) {
    step();
    if (pins().timeout) return Outcome::timeout;
    if (pins().locked) return Outcome::locked;
  }
  return Outcome::limit;
}

void Session::run_words(long words) {
  long stop = words_ + words;
  long limit = group_ + 8 * words + 64;
  while (words_ < stop) {
    if (group_ > limit) throw ModelError("the word clock from the logic has stopped");
    step();
  }
}

}  // namespace quelor
