// Logic bench: the Verilated logic with its loops closed around the model
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.hpp"

using namespace quelor;

namespace {

const std::vector<std::string> kCorners = {"tt", "ss", "ss_cold", "ff"};

constexpr double kLockLimitUs = 400.0;
constexpr double kTimeoutLimitUs = 2000.0;
constexpr long kGuardWords = 32;
constexpr long kLockCheckWords = 20000;
constexpr long kShortCheckWords = 4000;
constexpr long kAfterTimeoutWords = 1000;
constexpr double kResidualLimitMv = 0.8;
constexpr long kLoopDelayLimitWords = 2;
constexpr int kStarts = 8;

// D0 high and the others low, as far as the rate has data slicers
constexpr double kOffsetPattern[] = {15.0, -15.0, 10.0, -10.0};

long cycles_for(double microseconds, const Params& params) {
  return static_cast<long>(microseconds * 1e6 / params.group_ps());
}

long groups_per_word(const Params& params) { return 16 / (2 * params.data_slicers()); }

// the rate's nominal stimulus: 12 uApp with 2 MHz jitter at 2 Gb/s, 16 uApp with 3.2 MHz at 3.2 Gb/s
double nominal_ua(const Params& params) { return params.quarter_rate() ? 16.0 : 12.0; }
double jitter_mhz(const Params& params) { return params.quarter_rate() ? 3.2 : 2.0; }

struct Result {
  std::string name;
  bool pass = false;
  std::string detail;
};

class Bench {
 public:
  Bench(std::string params_dir, std::string only) : params_dir_(std::move(params_dir)), only_(std::move(only)) {}

  const Params* params(const std::string& corner) {
    auto found = params_.find(corner);
    if (found != params_.end()) return &found->second;
    try {
      return &params_.emplace(corner, read_params(params_dir_ + "/" + corner + ".txt")).first->second;
    } catch (const std::exception& error) {
      errors_[corner] = error.what();
      return nullptr;
    }
  }

  // every case runs inside here, so a crash or a missing file is a failed case and never a pass
  void check(const std::string& name, const std::string& corner, const std::function<Result(const Params&)>& body) {
    if (!only_.empty() && name.find(only_) == std::string::npos) return;
    Result result;
    result.name = name;
    const Params* set = params(corner);
    if (!set) {
      result.detail = "no parameters: " + errors_[corner];
    } else {
      try {
        result = body(*set);
        result.name = name;
      } catch (const std::exception& error) {
        result.pass = false;
        result.detail = std::string("could not run: ") + error.what();
      }
    }
    std::printf("case %s: %s, %s\n", result.name.c_str(), result.pass ? "pass" : "FAIL", result.detail.c_str());
    std::fflush(stdout);
    results_.push_back(result);
  }

  void flag_timeout() { ++timeout_flagged_; }
  const std::vector<Result>& results() const { return results_; }
  long timeout_flagged() const { return timeout_flagged_; }

  void set_loop_delay(double words) { loop_delay_words_ = words; }
  double loop_delay_words() const { return loop_delay_words_; }

 private:
  std::string params_dir_;
  std::string only_;
  std::map<std::string, Params> params_;
  std::map<std::string, std::string> errors_;
  std::vector<Result> results_;
  long timeout_flagged_ = 0;
  double loop_delay_words_ = -1;
};

SessionOptions trained(const Params& params, double amplitude, double average, double ppm, double sj) {
  SessionOptions options;
  options.stimulus.amplitude_ua = amplitude;
  options.stimulus.average_ua = average;
  options.stimulus.ppm = ppm;
  options.stimulus.sj_ui_pp = sj;
  options.stimulus.sj_mhz = jitter_mhz(params);
  return options;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

struct Checked {
  bool locked = false;
  bool timeout = false;
  double lock_us = 0;
  long bits = 0;
  long model_errors = 0;
  long logic_errors = 0;
  long drops = 0;
  std::vector<double> residual;
};

// reset, lock, then the model's and the logic's error counts over `words`
Checked lock_and_count(Session& session, long words) {
  Checked checked;
  session.reset();
  Outcome outcome = session.run_until_lock(cycles_for(kLockLimitUs, session.params()));
  checked.locked = outcome == Outcome::locked;
  checked.timeout = session.pins().timeout;
  if (!checked.locked) return checked;
  checked.lock_us = session.lock_us();

  session.run_words(kGuardWords);
  long drops = session.lock_drops();
  int before = session.pins().prbs_errors;
  session.set_counting(true);
  session.run_words(words);
  session.set_counting(false);
  checked.bits = session.checked_bits();
  checked.model_errors = session.bit_errors();
  checked.logic_errors = session.pins().prbs_errors - before;
  if (checked.logic_errors < 0) checked.logic_errors = session.pins().prbs_errors;
  checked.drops = session.lock_drops() - drops;
  checked.timeout = session.pins().timeout;

  // each data slicer's whole threshold against the middle of the mean levels it saw
  for (int slicer = 0; slicer < session.params().data_slicers(); ++slicer) {
    const LevelSums& levels = session.levels(slicer);
    if (!levels.count[0] || !levels.count[1]) throw ModelError("a data slicer saw only one level");
    double centre = 0.5 * (levels.mean(0) + levels.mean(1));
    checked.residual.push_back(session.lane().referred_threshold_mv(slicer, session.codes()) - centre);
  }
  return checked;
}

Result judge(const Checked& checked, bool with_residual) {
  Result result;
  bool clean = checked.locked && !checked.timeout && checked.model_errors == 0 && checked.logic_errors == 0 &&
               checked.drops == 0 && checked.bits > 0;
  if (!checked.locked) {
    result.detail = checked.timeout ? "time-out flagged before lock" : "no lock within the limit";
    return result;
  }
  double worst = worst_magnitude(checked.residual);
  result.pass = clean && (!with_residual || worst <= kResidualLimitMv);
  std::string residuals;
  for (size_t slicer = 0; slicer < checked.residual.size(); ++slicer)
    residuals += format(" D%zu %+.3f", slicer, checked.residual[slicer]);
  result.detail = format("lock %.1f us, %ld model and %ld checker errors in %ld bits, %ld lock drops, "
                         "residuals%s mV at the TIA output",
                         checked.lock_us, checked.model_errors, checked.logic_errors, checked.bits, checked.drops,
                         residuals.c_str());
  return result;
}

Result lock_case(const Params& params, SessionOptions options, long words, bool with_residual) {
  Session session(params, options);
  return judge(lock_and_count(session, words), with_residual);
}

// the time-out flag must rise and lock must never be claimed, also for a while after
Result timeout_case(const Params& params, double amplitude, double average, Bench& bench) {
  Session session(params, trained(params, amplitude, average, 0, 0));
  session.reset();
  Outcome outcome = session.run_until_lock(cycles_for(kTimeoutLimitUs, params));
  Result result;
  if (outcome != Outcome::timeout) {
    result.detail = outcome == Outcome::locked ? "claimed lock" : "neither time-out nor lock within the limit";
    return result;
  }
  bench.flag_timeout();
  double flagged_us = session.cycles() * params.group_ps() * 1e-6;
  session.run_words(kAfterTimeoutWords);
  bool claimed = session.lock_cycle() >= 0;
  result.pass = !claimed && session.pins().timeout;
  result.detail = format("time-out flagged at %.1f us, DAC %d, lock %s", flagged_us, session.codes().dac,
                         claimed ? "claimed afterwards" : "never claimed");
  return result;
}

Result reset_case(const Params& params) {
  Session session(params, trained(params, nominal_ua(params), 10, 100, 0.3));
  Checked first = lock_and_count(session, kShortCheckWords);
  Result result;
  if (!first.locked) {
    result.detail = "no first lock";
    return result;
  }

  session.reset(16);
  bool dropped = !session.pins().locked;
  Outcome outcome = session.run_until_lock(cycles_for(kLockLimitUs, params));
  if (outcome != Outcome::locked) {
    result.detail = "no lock after the second reset";
    return result;
  }
  double relock_us = session.lock_us();
  session.run_words(kGuardWords);
  long bits = session.checked_bits(), errors = session.bit_errors();
  int before = session.pins().prbs_errors;
  session.set_counting(true);
  session.run_words(kShortCheckWords);
  long model_errors = session.bit_errors() - errors;
  long logic_errors = session.pins().prbs_errors - before;
  result.pass = dropped && model_errors == 0 && logic_errors == 0 && !session.pins().timeout;
  result.detail = format("locked dropped in reset: %s, relock %.1f us, %ld model and %ld checker errors in %ld bits",
                         dropped ? "yes" : "no", relock_us, model_errors, logic_errors,
                         session.checked_bits() - bits);
  return result;
}

// Early votes: every data bit differs from the next, and every edge sample equals the bit before it,
// so the clock samples ahead of the crossings and the code must rise. Late votes are the mirror.
// A sample's time in UI within its group sets which it is, because the groups span an even number of UI.
struct Votes {
  uint16_t early = 0;
  uint16_t late = 0;
  uint16_t marker = 0;  // every data bit of one group
  long first = 0;       // serial span of a group's data bits, in UI from its even period
  long last = 0;
};

Votes votes_of(const Params& params) {
  Votes votes;
  votes.first = 1000;
  votes.last = -1000;
  for (int index = 0; index < params.group_bits(); ++index) {
    int slicer = index / 2;
    double time = (index % 2 - params.slicer_lag[slicer]) * params.data_slicers() + params.slicer_place_ui[slicer];
    auto one = [](double bit) { return (static_cast<long>(std::lround(bit)) % 2 + 2) % 2 == 0; };
    uint16_t mask = static_cast<uint16_t>(1u << index);
    if (params.is_data(slicer)) {
      votes.marker |= mask;
      votes.first = std::min(votes.first, std::lround(time));
      votes.last = std::max(votes.last, std::lround(time));
      if (one(time)) {
        votes.early |= mask;
        votes.late |= mask;
      }
    } else {
      if (one(std::floor(time))) votes.early |= mask;
      if (one(std::ceil(time))) votes.late |= mask;
    }
  }
  return votes;
}

long floor_div(long value, long by) { return value >= 0 ? value / by : -((-value + by - 1) / by); }

Result vote_case(const Params& params, Bench& bench) {
  SessionOptions options = trained(params, nominal_ua(params), 10, 0, 0);
  const Votes votes = votes_of(params);
  const long per_word = groups_per_word(params);
  const long data_bits = 2 * params.data_slicers();
  Result result;

  // Where words end in serial bits: one group of data ones among zeros, found in the logic's word
  // output. A word need not begin with a group, because the lagged slicers' older samples lead it.
  const long start = cycles_for(2.0, params);
  long word_end = -1;
  {
    Session session(params, options);
    session.reset();
    if (session.run_until_lock(cycles_for(kLockLimitUs, params)) != Outcome::locked) {
      result.detail = "no lock before the forced votes";
      return result;
    }
    // zeros first, so that the words still in flight from the lane are told apart from the marker
    constexpr long kQuiet = 16;
    const long marker = session.cycles() + start + kQuiet;
    while (session.cycles() < marker - kQuiet) session.step();
    bool last_word_clock = session.pins().word_clock;
    bool quiet = false;
    std::vector<int> stream;
    for (long group = -kQuiet; group < 64; ++group) {
      session.step_forced(group == 0 ? votes.marker : 0);
      bool rising = session.pins().word_clock && !last_word_clock;
      last_word_clock = session.pins().word_clock;
      uint16_t word = session.pins().word;
      if (!rising || !session.pins().word_valid) continue;
      if (!quiet && word == 0) quiet = true;
      if (quiet)
        for (int bit = 0; bit < 16; ++bit) stream.push_back((word >> bit) & 1);
    }
    long ones = 0, first_one = -1;
    for (size_t index = 0; index < stream.size(); ++index)
      if (stream[index]) {
        if (first_one < 0) first_one = static_cast<long>(index);
        ++ones;
      }
    if (ones == 0) {
      result.detail = "marker never came out of the word port";
      return result;
    }
    bool together = ones == data_bits;
    for (long index = first_one; together && index < first_one + data_bits; ++index)
      together = index < static_cast<long>(stream.size()) && stream[index];
    if (!together) {
      result.detail = format("marker came out as %ld ones, not %ld in a row", ones, data_bits);
      return result;
    }
    long last_one = first_one + data_bits - 1;
    word_end = data_bits * marker + votes.last + (16 * (last_one / 16) + 15 - last_one);
  }

  // Two runs from the same state, one voting early and one late, part where the vote acts. At the
  // quarter rate the first forced word keeps its first bit from the lane.
  const long from_after = start + per_word;
  long word_last_group = -1;
  std::vector<long> codes[2];
  for (int run = 0; run < 2; ++run) {
    Session session(params, options);
    session.reset();
    session.run_until_lock(cycles_for(kLockLimitUs, params));
    // from the first group that begins on or just after a word's first bit, and that word's last group
    long from = session.cycles() + from_after;
    long word_start = 0;
    for (;; ++from) {
      long position = data_bits * from + votes.first;
      word_start = position - (((position - (word_end - 15)) % 16) + 16) % 16;
      if (position - word_start < data_bits) break;
    }
    word_last_group = floor_div(word_start + 15 - votes.first, data_bits) - from;
    while (session.cycles() < from) session.step();

    for (long group = 0; group < 8 * per_word; ++group) {
      session.step_forced(run == 0 ? votes.early : votes.late);
      codes[run].push_back(session.data_code());
    }
  }

  long parted = -1;
  for (size_t index = 0; index < codes[0].size(); ++index)
    if (codes[0][index] != codes[1][index]) {
      parted = static_cast<long>(index);
      break;
    }
  if (parted < 0) {
    result.detail = "the forced votes never moved the code";
    return result;
  }

  long delay = parted - word_last_group;
  long limit = kLoopDelayLimitWords * per_word;
  bool rises = codes[0][parted] > codes[1][parted];
  bench.set_loop_delay(static_cast<double>(delay) / per_word);
  result.pass = delay >= 0 && delay <= limit && rises;
  result.detail = format("code moved %ld rx_bits groups after the word's last bit (limit %ld), %s", delay, limit,
                         rises ? "early votes raise the code" : "early votes lower the code");
  return result;
}

// the Icarus reset test, run by its own make target
bool reset_test(const std::string& target, long& unknowns) {
  std::string command = "make -s --no-print-directory " + target + " 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return false;
  char line[512];
  bool found = false;
  while (std::fgets(line, sizeof line, pipe)) {
    long value = 0;
    if (std::sscanf(line, "reset_unknowns = %ld", &value) == 1) {
      unknowns = value;
      found = true;
    }
  }
  int status = pclose(pipe);
  return found && status == 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::string params_dir = "model/params";
  std::string only;
  bool with_reset_test = true;
  for (int index = 1; index < argc; ++index) {
    std::string option = argv[index];
    if (option == "--params-dir" && index + 1 < argc) params_dir = argv[++index];
    else if (option == "--only" && index + 1 < argc) only = argv[++index];
    else if (option == "--no-reset-test") with_reset_test = false;
    else {
      std::cerr << "usage: logic_bench [--params-dir DIR] [--only TEXT] [--no-reset-test]\n";
      return 2;
    }
  }

  Bench bench(params_dir, only);

  // the rate comes from the parameter sets, and every corner's set must be of the same rate
  bool quarter_rate = false;
  bool rate_known = false;
  for (const auto& corner : kCorners)
    if (const Params* params = bench.params(corner)) {
      if (rate_known && params->quarter_rate() != quarter_rate) {
        std::cerr << "logic_bench: the parameter sets in " << params_dir << " are of both rates\n";
        return 2;
      }
      quarter_rate = params->quarter_rate();
      rate_known = true;
    }

  // lock and calibration at every corner
  for (const auto& corner : kCorners)
    bench.check("lock_" + corner, corner, [](const Params& params) {
      return lock_case(params, trained(params, nominal_ua(params), 10, 100, 0.3), kLockCheckWords, true);
    });

  // start phases across one UI
  for (int start = 0; start < kStarts; ++start)
    bench.check("start_phase_" + std::to_string(start), "tt", [start](const Params& params) {
      SessionOptions options = trained(params, nominal_ua(params), 10, 100, 0);
      options.stimulus.start_ps = start * params.ui_ps / kStarts;
      return lock_case(params, options, kShortCheckWords, false);
    });

  // the largest average inside the DAC's range
  for (const auto& corner : kCorners)
    bench.check("average_40ua_" + corner, corner, [](const Params& params) {
      return lock_case(params, trained(params, nominal_ua(params), 40, 0, 0), kShortCheckWords, false);
    });

  // calibration that cannot succeed
  for (const auto& corner : kCorners) {
    bench.check("average_150ua_" + corner, corner, [&bench](const Params& params) {
      return timeout_case(params, nominal_ua(params), 150, bench);
    });
    bench.check("dark_" + corner, corner,
                [&bench](const Params& params) { return timeout_case(params, 0, 0, bench); });
  }

  bench.check("reset_relock_tt", "tt", [](const Params& params) { return reset_case(params); });

  // unequal slicer offsets, both ways round
  for (const auto& corner : kCorners)
    for (int sign : {1, -1}) {
      std::string name = std::string("offsets_d0_") + (sign > 0 ? "high_" : "low_") + corner;
      bench.check(name, corner, [sign](const Params& params) {
        Params shifted = params;
        for (int slicer = 0; slicer < params.data_slicers(); ++slicer)
          shifted.slicer_offset_mv[slicer] += kOffsetPattern[slicer] * sign;
        return lock_case(shifted, trained(params, nominal_ua(params), 10, 0, 0), kShortCheckWords, true);
      });
    }

  bench.check("forced_vote_tt", "tt", [&bench](const Params& params) { return vote_case(params, bench); });

  std::vector<std::string> failed;
  for (const auto& result : bench.results())
    if (!result.pass) failed.push_back(result.name);
  std::printf("failed cases:");
  if (failed.empty()) std::printf(" none");
  for (const auto& name : failed) std::printf(" %s", name.c_str());
  std::printf("\n");
  std::printf("failures = %zu\n", failed.size());
  std::printf("timeout_flagged = %ld\n", bench.timeout_flagged());
  std::printf("checks = %zu\n", bench.results().size());
  if (bench.loop_delay_words() >= 0) std::printf("loop_delay_words = %g\n", bench.loop_delay_words());

  int status = 0;
  if (with_reset_test) {
    const std::string target = quarter_rate ? "logic-reset32" : "logic-reset";
    long unknowns = 0;
    if (reset_test(target, unknowns)) {
      std::printf("reset_unknowns = %ld\n", unknowns);
    } else {
      std::printf("reset test: make %s did not run or printed no reset_unknowns line\n", target.c_str());
      status = 1;
    }
  }
  std::printf("cpu_s = %.1f\n", cpu_seconds());
  return status;
}
