// quelor_model: the lane's bit-level model around the Verilated logic
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <memory>

#include "cli.hpp"
#include "eye.hpp"
#include "replay.hpp"

using namespace quelor;

namespace {

constexpr long kGuardWords = 32;
constexpr long kHistoryWords = 256;
constexpr long kEyeBits = 254;

void figure(const char* name, double value) {
  if (value == std::floor(value) && std::fabs(value) < 1e15) std::printf("%s = %.0f\n", name, value);
  else std::printf("%s = %.6g\n", name, value);
}

const char* const kTrimNames[] = {"trim_d0", "trim_d1", "trim_d2", "trim_d3"};

void print_codes(const Session& session) {
  figure("dac_code", session.codes().dac);
  for (int slicer = 0; slicer < session.params().data_slicers(); ++slicer)
    figure(kTrimNames[slicer], session.codes().trim(slicer));
}

// in rx_bits groups, 2 ns at 2 Gb/s and 2.5 ns at 3.2 Gb/s
long lock_limit_cycles(const Params& params, const Options& options) {
  return static_cast<long>(options.lock_limit_us * 1e6 / params.group_ps());
}

// from reset to lock, and for a run that never locks its state and the reason
bool bring_up(Session& session, const Options& options) {
  session.reset();
  if (options.hold_given) {
    session.run_words(kGuardWords);
    return true;
  }
  Outcome outcome = session.run_until_lock(lock_limit_cycles(session.params(), options));
  if (outcome == Outcome::locked) return true;

  figure("locked", 0);
  figure("timeout", outcome == Outcome::timeout ? 1 : 0);
  print_codes(session);
  std::cerr << (outcome == Outcome::timeout ? "quelor_model: the logic flagged a time-out before lock\n"
                                            : "quelor_model: neither lock nor time-out within the limit\n");
  return false;
}

int wrapped_code(double mean, int codes) { return static_cast<int>(std::lround(mean)) % codes; }

int pin_code(long unwrapped, int codes) { return static_cast<int>(((unwrapped % codes) + codes) % codes); }

int run_mode(const Params& params, const Options& options) {
  Session session(params, options.session);
  long wanted = options.bits >= 0 ? options.bits : 1000000;

  // a lane that never locks has no bit to trust, so every bit it was to check counts as an error
  if (!bring_up(session, options)) {
    figure("errors", wanted);
    figure("bits", 0);
    return 0;
  }
  if (!options.hold_given) session.run_words(kGuardWords);

  long drops_before = session.lock_drops();
  uint16_t logic_before = session.pins().prbs_errors;
  session.set_counting(true);
  while (session.checked_bits() < wanted) session.step();
  long logic_errors = session.pins().prbs_errors - logic_before;
  if (logic_errors < 0) logic_errors = session.pins().prbs_errors;

  figure("errors", std::max(session.bit_errors(), logic_errors));
  figure("model_errors", session.bit_errors());
  figure("prbs_errors", logic_errors);
  figure("bits", session.checked_bits());
  if (!options.hold_given) figure("lock_us", session.lock_us());
  figure("lock_drops", session.lock_drops() - drops_before);
  figure("timeout", session.pins().timeout);
  figure("pi_code", pin_code(session.data_code(), params.pi_codes));
  print_codes(session);
  return 0;
}

int calibrate_mode(const Params& params, const Options& options) {
  Session session(params, options.session);
  session.reset();
  Outcome outcome = session.run_until_lock(lock_limit_cycles(params, options));
  if (outcome == Outcome::limit) {
    std::cerr << "quelor_model: neither lock nor time-out within the limit\n";
    return 1;
  }
  figure("locked", outcome == Outcome::locked);
  figure("timeout", outcome == Outcome::timeout);
  if (outcome == Outcome::locked) figure("lock_us", session.lock_us());
  print_codes(session);
  figure("pi_data_code", pin_code(session.data_code(), params.pi_codes));
  return 0;
}

int codes_mode(const Params& params, const Options& options) {
  Session session(params, options.session);
  if (!bring_up(session, options)) return 1;
  session.run_words(kHistoryWords);

  std::vector<long> history(session.code_history().begin(), session.code_history().end());
  int data_code = wrapped_code(wrapped_mean(history, params.pi_codes), params.pi_codes);
  Eye eye = held_eye(params, options.session.stimulus, session.codes(), data_code, kEyeBits);

  print_codes(session);
  figure("pi_data_code", data_code);
  figure("pi_edge_code", (data_code + params.edge_offset_codes()) % params.pi_codes);
  figure("margin_mv", eye.margin_mv);
  figure("eye_mv", eye.inner_mv);
  if (!options.hold_given) figure("lock_us", session.lock_us());
  return 0;
}

int eye_mode(const Params& params, const Options& options) {
  const Hold& hold = options.session.hold;
  bool trims_held = true;
  for (int slicer = 0; slicer < params.data_slicers(); ++slicer) trims_held = trims_held && hold.trim(slicer) >= 0;
  if (hold.dac < 0 || hold.pi < 0 || !trims_held)
    throw ModelError(params.quarter_rate() ? "eye needs --hold dac=D,pi=C,trim0=T0,trim1=T1,trim2=T2,trim3=T3"
                                           : "eye needs --hold dac=D,pi=C,trim0=T0,trim1=T1");
  if (hold.pi >= params.pi_codes) throw ModelError("--hold pi is beyond the interpolator's codes");
  Codes codes;
  codes.dac = hold.dac;
  for (int slicer = 0; slicer < params.data_slicers(); ++slicer) codes.set_trim(slicer, hold.trim(slicer));
  long count = options.bits >= 0 ? options.bits : kEyeBits;
  Eye eye = held_eye(params, options.session.stimulus, codes, hold.pi, count, options.session.lane.ripple);
  figure("eye_mv", eye.inner_mv);
  figure("margin_mv", eye.margin_mv);
  figure("bits", count);
  return 0;
}

int ber_mode(const Params& params, const Options& options) {
  Session session(params, options.session);

  // a receiver that never locks decides at random, so its estimate is one half
  if (!bring_up(session, options)) {
    figure("ber_estimate", 0.5);
    return 0;
  }
  session.run_words(kGuardWords);

  long words = options.bits >= 0 ? (options.bits + 15) / 16 : kHistoryWords;
  session.set_estimating(true);
  session.run_words(words);
  if (session.estimated_bits() == 0) throw ModelError("ber estimate saw no data samples");

  const LaneOptions& lane = options.session.lane;
  figure("ber_estimate", session.probability_sum() / session.estimated_bits());
  figure("ber_bits", session.estimated_bits());
  figure("amplitude_ua", options.session.stimulus.amplitude_ua);
  figure("noise_input_ua", lane.noise ? params.noise_input_ua : 0.0);
  figure("noise_slicer_mv", lane.noise ? params.noise_slicer_mv : 0.0);
  figure("jitter_rms_ps", lane.jitter ? params.jitter_rms_ps : 0.0);
  if (!options.hold_given) figure("lock_us", session.lock_us());
  print_codes(session);
  return 0;
}

int replay_mode(const Options& options) {
  if (options.rx_path.empty() || options.sent_path.empty()) throw ModelError("replay needs --rx FILE and --sent FILE");
  bool quarter_rate = options.rate == "3.2";
  if (!options.params_path.empty()) {
    bool from_file = read_params(options.params_path).quarter_rate();
    if (!options.rate.empty() && from_file != quarter_rate) throw ModelError("--rate disagrees with --params");
    quarter_rate = from_file;
  }
  ReplayResult result = replay(read_rx_file(options.rx_path, quarter_rate), read_sent_file(options.sent_path), quarter_rate);
  figure("replay_bits", result.bits);
  figure("replay_errors", result.errors);
  figure("replay_edge_checked", result.edge_checked);
  figure("replay_edge_errors", result.edge_errors);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Options options = parse_options(argc, argv);
    if (!options.trace_path.empty() && (options.mode == "replay" || options.mode == "eye"))
      throw ModelError("--trace needs a mode that runs the logic");
    if (options.mode == "replay") {
      int status = replay_mode(options);
      figure("cpu_s", cpu_seconds());
      return status;
    }

    Params params = read_params(options.params_path);
    for (const auto& assignment : options.sets) set_param(params, assignment);

    // open the trace ahead of the run, so a bad path fails at once
    std::unique_ptr<TraceWriter> trace;
    if (!options.trace_path.empty()) {
      trace = std::make_unique<TraceWriter>(options.trace_path, params.data_slicers(), params.pi_codes);
      options.session.trace = trace.get();
    }

    int status;
    if (options.mode == "run") status = run_mode(params, options);
    else if (options.mode == "calibrate") status = calibrate_mode(params, options);
    else if (options.mode == "codes") status = codes_mode(params, options);
    else if (options.mode == "eye") status = eye_mode(params, options);
    else if (options.mode == "ber") status = ber_mode(params, options);
    else throw ModelError("unknown mode '" + options.mode + "'");
    if (trace) trace->close();
    figure("cpu_s", cpu_seconds());
    return status;
  } catch (const std::exception& error) {
    std::cerr << "quelor_model: " << error.what() << "\n";
    return 2;
  }
}
