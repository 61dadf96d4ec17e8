#include "cli.hpp"

#include <sys/resource.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

#include "params.hpp"

namespace quelor {

namespace {

double number(const std::string& option, const std::string& text) {
  const char* begin = text.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    throw ModelError(option + " needs a number, got '" + text + "'");
  return value;
}

long whole(const std::string& option, const std::string& text) {
  double value = number(option, text);
  if (value != std::floor(value) || value < 0) throw ModelError(option + " needs a whole number, got '" + text + "'");
  return static_cast<long>(value);
}

bool on_off(const std::string& option, const std::string& text) {
  if (text == "on") return true;
  if (text == "off") return false;
  throw ModelError(option + " takes on or off, got '" + text + "'");
}

}  // namespace

Hold parse_hold(const std::string& text) {
  Hold hold;
  std::stringstream list(text);
  std::string item;
  while (std::getline(list, item, ',')) {
    auto equals = item.find('=');
    if (equals == std::string::npos) throw ModelError("--hold item needs NAME=CODE, got '" + item + "'");
    std::string name = item.substr(0, equals);
    long code = whole("--hold " + name, item.substr(equals + 1));
    const std::map<std::string, std::pair<int*, long>> slots = {
        {"dac", {&hold.dac, kDacCodes}},
        {"pi", {&hold.pi, 2 * kPiCodes}},
        {"trim0", {&hold.trim0, 64}},
        {"trim1", {&hold.trim1, 64}},
        {"trim2", {&hold.trim2, 64}},
        {"trim3", {&hold.trim3, 64}},
    };
    auto slot = slots.find(name);
    if (slot == slots.end()) throw ModelError("--hold knows dac, pi and trim0 to trim3, not '" + name + "'");
    if (code >= slot->second.second) throw ModelError("--hold " + name + " out of range");
    *slot->second.first = static_cast<int>(code);
  }
  return hold;
}

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw ModelError("usage: quelor_model MODE --params FILE [options]");
  Options options;
  options.mode = argv[1];
  std::set<std::string> ripple_given;

  for (int index = 2; index < argc; ++index) {
    std::string option = argv[index];
    if (index + 1 >= argc) throw ModelError(option + " needs a value");
    std::string value = argv[++index];
    StimulusOptions& stimulus = options.session.stimulus;
    LaneOptions& lane = options.session.lane;
    Ripple& ripple = lane.ripple;
    const std::map<std::string, double*> ripple_slots = {
        {"--ripple-mvpp", &ripple.mvpp},
        {"--ripple-mhz", &ripple.mhz},
        {"--vddc-gain", &ripple.vddc_gain},
        {"--vddc-phase-deg", &ripple.vddc_phase_deg},
        {"--input-ua-per-mv", &ripple.input_ua_per_mv},
        {"--input-phase-deg", &ripple.input_phase_deg},
    };

    if (option == "--params") options.params_path = value;
    else if (option == "--amplitude-ua") stimulus.amplitude_ua = number(option, value);
    else if (option == "--average-ua") stimulus.average_ua = number(option, value);
    else if (option == "--ppm") stimulus.ppm = number(option, value);
    else if (option == "--sj-ui") stimulus.sj_ui_pp = number(option, value);
    else if (option == "--sj-mhz") stimulus.sj_mhz = number(option, value);
    else if (option == "--start-ps") stimulus.start_ps = number(option, value);
    else if (option == "--bits") options.bits = whole(option, value);
    else if (option == "--seed") lane.seed = static_cast<uint64_t>(whole(option, value));
    else if (option == "--noise") lane.noise = on_off(option, value);
    else if (option == "--jitter") lane.jitter = on_off(option, value);
    else if (option == "--set") options.sets.push_back(value);
    else if (option == "--hold") {
      options.session.hold = parse_hold(value);
      options.hold_given = true;
    }
    else if (option == "--rx") options.rx_path = value;
    else if (option == "--sent") options.sent_path = value;
    else if (option == "--trace") options.trace_path = value;
    else if (option == "--lock-limit-us") options.lock_limit_us = number(option, value);
    else if (ripple_slots.count(option)) {
      *ripple_slots.at(option) = number(option, value);
      ripple_given.insert(option);
    }
    else if (option == "--rate") {
      if (value != "2" && value != "3.2") throw ModelError("--rate takes 2 or 3.2, got '" + value + "'");
      options.rate = value;
    }
    else throw ModelError("unknown option " + option);
  }

  // a board sinusoid needs its amplitude and frequency, and vddc copies it unless a gain is given
  if (!ripple_given.empty()) {
    Ripple& ripple = options.session.lane.ripple;
    if (!ripple_given.count("--ripple-mvpp") || !ripple_given.count("--ripple-mhz"))
      throw ModelError("a board ripple needs --ripple-mvpp and --ripple-mhz");
    if (!ripple_given.count("--vddc-gain")) ripple.vddc_gain = 1.0;
    if (ripple.mvpp < 0 || ripple.mhz <= 0 || ripple.vddc_gain < 0 || ripple.input_ua_per_mv < 0)
      throw ModelError("ripple amplitude, gain and transfer must not be negative, and its frequency positive");
    ripple.board = true;
  }
  if (!options.rate.empty() && options.mode != "replay")
    throw ModelError("--rate is for replay, and the other modes take the rate from --params");

  if (options.params_path.empty() && options.mode != "replay") throw ModelError("--params FILE is required");
  if (options.session.stimulus.amplitude_ua < 0 || options.session.stimulus.average_ua < 0)
    throw ModelError("photocurrents must not be negative");
  return options;
}

double cpu_seconds() {
  double total = 0;
  for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
    rusage usage{};
    getrusage(who, &usage);
    total += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  }
  return total;
}

}  // namespace quelor
