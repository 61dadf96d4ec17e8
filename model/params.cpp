#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace quelor {

namespace {

enum class Kind { word, words, scalar, vector };

struct Item {
  Kind kind;
  size_t count;  // exact length of a vector, 0 for any length or one that another key sets
  bool optional = false;
};

const std::map<std::string, Item>& items() {
  static const std::map<std::string, Item> table = {
      {"corner", {Kind::word, 1}},
      {"ui_ps", {Kind::scalar, 1}},
      {"grid_ps", {Kind::scalar, 1}},
      {"zt_ohm", {Kind::scalar, 1}},
      {"pulse_mv", {Kind::vector, 0}},
      {"gain_pre", {Kind::scalar, 1}},
      {"limit_in_mv", {Kind::vector, 0}},
      {"limit_out_mv", {Kind::vector, 0}},
      {"pole_ps", {Kind::scalar, 1}},
      {"dac_mv", {Kind::vector, kDacCodes}},
      {"trim_step_mv", {Kind::scalar, 1}},
      {"slicer_offset_mv", {Kind::vector, 0}},
      {"instant_rise_ps", {Kind::vector, 0}},
      {"instant_fall_ps", {Kind::vector, 0}},
      {"decision_rise_ps", {Kind::scalar, 1, true}},
      {"decision_fall_ps", {Kind::scalar, 1, true}},
      {"noise_input_ua", {Kind::scalar, 1}},
      {"noise_slicer_mv", {Kind::scalar, 1}},
      {"jitter_rms_ps", {Kind::scalar, 1}},
      {"pi_codes", {Kind::scalar, 1, true}},
      {"slicer_names", {Kind::words, 0, true}},
      {"slicer_place_ui", {Kind::vector, 0, true}},
      {"slicer_lag", {Kind::vector, 0, true}},
      {"slicer_skew_ps", {Kind::vector, 0, true}},
      {"kickback_mv", {Kind::scalar, 1, true}},
      {"clock_ps_per_mv", {Kind::scalar, 1, true}},
      {"vddc_ripple_mvpp", {Kind::scalar, 1, true}},
  };
  return table;
}

double to_number(const std::string& token, const std::string& where) {
  const char* begin = token.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || !std::isfinite(value))
    throw ModelError(where + ": not a number: '" + token + "'");
  return value;
}

int to_whole(double value, const std::string& key, const std::string& where) {
  if (value != std::floor(value) || std::fabs(value) > 1e6)
    throw ModelError(where + ": '" + key + "' takes whole numbers");
  return static_cast<int>(value);
}

void store(Params& params, const std::string& key, const std::vector<std::string>& values,
           const std::string& where) {
  auto found = items().find(key);
  if (found == items().end()) throw ModelError(where + ": unknown key '" + key + "'");
  const Item& item = found->second;

  if (values.empty()) throw ModelError(where + ": '" + key + "' has no value");
  bool list = item.kind == Kind::vector || item.kind == Kind::words;
  if (!list && values.size() != 1)
    throw ModelError(where + ": '" + key + "' takes one value, got " + std::to_string(values.size()));
  if (list && item.count != 0 && values.size() != item.count)
    throw ModelError(where + ": '" + key + "' needs " + std::to_string(item.count) + " values, got " +
                     std::to_string(values.size()));

  if (item.kind == Kind::word) {
    params.corner = values[0];
    return;
  }
  if (item.kind == Kind::words) {
    params.slicer_names = values;
    return;
  }

  std::vector<double> numbers;
  for (const auto& token : values) numbers.push_back(to_number(token, where));
  double first = numbers[0];

  if (key == "ui_ps") params.ui_ps = first;
  else if (key == "grid_ps") params.grid_ps = first;
  else if (key == "zt_ohm") params.zt_ohm = first;
  else if (key == "pulse_mv") params.pulse_mv = numbers;
  else if (key == "gain_pre") params.gain_pre = first;
  else if (key == "limit_in_mv") params.limit_in_mv = numbers;
  else if (key == "limit_out_mv") params.limit_out_mv = numbers;
  else if (key == "pole_ps") params.pole_ps = first;
  else if (key == "dac_mv") params.dac_mv = numbers;
  else if (key == "trim_step_mv") params.trim_step_mv = first;
  else if (key == "slicer_offset_mv") params.slicer_offset_mv = numbers;
  else if (key == "instant_rise_ps") params.instant_rise_ps = numbers;
  else if (key == "instant_fall_ps") params.instant_fall_ps = numbers;
  else if (key == "decision_rise_ps") params.decision_rise_ps = first;
  else if (key == "decision_fall_ps") params.decision_fall_ps = first;
  else if (key == "noise_input_ua") params.noise_input_ua = first;
  else if (key == "noise_slicer_mv") params.noise_slicer_mv = first;
  else if (key == "jitter_rms_ps") params.jitter_rms_ps = first;
  else if (key == "pi_codes") params.pi_codes = to_whole(first, key, where);
  else if (key == "slicer_place_ui") params.slicer_place_ui = numbers;
  else if (key == "slicer_lag") {
    params.slicer_lag.clear();
    for (double number : numbers) params.slicer_lag.push_back(to_whole(number, key, where));
  }
  else if (key == "slicer_skew_ps") params.slicer_skew_ps = numbers;
  else if (key == "kickback_mv") params.kickback_mv = first;
  else if (key == "clock_ps_per_mv") params.clock_ps_per_mv = first;
  else if (key == "vddc_ripple_mvpp") params.vddc_ripple_mvpp = first;
}

void require(bool condition, const std::string& message) {
  if (!condition) throw ModelError("parameters: " + message);
}

std::string count_text(size_t count) { return std::to_string(count) + " values"; }

}  // namespace

Params rate_structure(bool quarter_rate) {
  Params params;
  if (!quarter_rate) return params;
  params.pi_codes = 2 * kPiCodes;
  params.slicer_names = {"D0", "D1", "D2", "D3", "E0", "E1", "E2", "E3"};
  params.slicer_place_ui = {0, 1, 2, 3, 0.5, 1.5, 2.5, 3.5};
  params.slicer_lag = {0, 0, 0, 1, 0, 0, 1, 1};
  params.slicer_skew_ps.assign(8, 0.0);
  return params;
}

Params parse_params(const std::string& text, const std::string& source) {
  Params params;
  std::set<std::string> seen;
  std::istringstream lines(text);
  std::string line;
  int number = 0;

  while (std::getline(lines, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream tokens(line);
    std::string key;
    if (!(tokens >> key)) continue;

    std::vector<std::string> values;
    std::string token;
    while (tokens >> token) values.push_back(token);

    std::string where = source + ":" + std::to_string(number);
    if (!seen.insert(key).second) throw ModelError(where + ": '" + key + "' given twice");
    store(params, key, values, where);
  }

  for (const auto& [key, item] : items())
    if (!item.optional && !seen.count(key)) throw ModelError(source + ": missing key '" + key + "'");

  // a file that names eight slicers and gives no skews has none
  if (!seen.count("slicer_skew_ps")) params.slicer_skew_ps.assign(params.slicer_names.size(), 0.0);

  check_params(params);
  return params;
}

Params read_params(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ModelError("cannot read parameter file '" + path + "'");
  std::stringstream text;
  text << file.rdbuf();
  return parse_params(text.str(), path);
}

void set_param(Params& params, const std::string& assignment) {
  auto equals = assignment.find('=');
  if (equals == std::string::npos || equals == 0)
    throw ModelError("--set needs KEY=VALUES, got '" + assignment + "'");
  std::string key = assignment.substr(0, equals);
  std::string rest = assignment.substr(equals + 1);

  std::vector<std::string> values;
  std::stringstream list(rest);
  std::string token;
  while (std::getline(list, token, ',')) values.push_back(token);
  if (!rest.empty() && rest.back() == ',') values.push_back("");

  store(params, key, values, "--set " + key);
  check_params(params);
}

void check_params(const Params& params) {
  require(!params.corner.empty(), "corner is empty");
  require(params.ui_ps > 0, "ui_ps must be positive");
  require(params.grid_ps > 0 && params.grid_ps <= params.ui_ps, "grid_ps must lie in (0, ui_ps]");
  require(params.zt_ohm > 0, "zt_ohm must be positive");
  require(params.pulse_mv.size() >= 2, "pulse_mv needs at least two samples");
  require(*std::max_element(params.pulse_mv.begin(), params.pulse_mv.end()) > 0, "pulse_mv has no positive peak");
  require(params.gain_pre > 0, "gain_pre must be positive");
  require(params.limit_in_mv.size() >= 2, "limit_in_mv needs at least two points");
  require(params.limit_in_mv.size() == params.limit_out_mv.size(),
          "limit_in_mv and limit_out_mv differ in length");
  for (size_t i = 1; i < params.limit_in_mv.size(); ++i)
    require(params.limit_in_mv[i] > params.limit_in_mv[i - 1], "limit_in_mv must rise");
  require(params.pole_ps >= 0, "pole_ps must not be negative");
  require(params.dac_mv.size() == kDacCodes, "dac_mv needs 256 values");
  require(params.trim_step_mv > 0, "trim_step_mv must be positive");
  require(params.noise_input_ua >= 0, "noise_input_ua must not be negative");
  require(params.noise_slicer_mv >= 0, "noise_slicer_mv must not be negative");
  require(params.jitter_rms_ps >= 0, "jitter_rms_ps must not be negative");

  // only the two logic builds' structures exist, and the logic reads rx_bits in exactly that order
  const bool quarter = params.slicer_names.size() == 8;
  const Params expected = rate_structure(quarter);
  require(params.slicer_names == expected.slicer_names,
          "slicer_names must be D0 D1 E0 E1 or D0 D1 D2 D3 E0 E1 E2 E3");
  require(params.pi_codes == expected.pi_codes,
          "pi_codes must be " + std::to_string(expected.pi_codes) + " with " +
              std::to_string(params.slicers()) + " slicers");
  const size_t slicers = params.slicer_names.size();
  require(params.slicer_place_ui.size() == slicers, "slicer_place_ui needs " + count_text(slicers));
  require(params.slicer_lag.size() == slicers, "slicer_lag needs " + count_text(slicers));
  require(params.slicer_skew_ps.size() == slicers, "slicer_skew_ps needs " + count_text(slicers));
  require(params.slicer_offset_mv.size() == slicers, "slicer_offset_mv needs " + count_text(slicers));
  for (size_t slicer = 0; slicer < slicers; ++slicer) {
    double place = params.slicer_place_ui[slicer];
    require(place >= 0 && place < params.data_slicers(), "slicer_place_ui must lie within one data-clock period");
    require(params.slicer_lag[slicer] == 0 || params.slicer_lag[slicer] == 1, "slicer_lag takes 0 or 1");
    // A slicer a whole UI off its place is a wrong clock path, not a garbled file, and the model
    // must run it, so the bound is half the data-clock period.
    require(std::fabs(params.slicer_skew_ps[slicer]) < 0.5 * params.data_slicers() * params.ui_ps,
            "slicer_skew_ps must stay within half a data-clock period");
  }

  const size_t codes = static_cast<size_t>(params.pi_codes);
  require(params.instant_rise_ps.size() == codes, "instant_rise_ps needs " + count_text(codes));
  require(params.instant_fall_ps.size() == codes, "instant_fall_ps needs " + count_text(codes));
  require(params.vddc_ripple_mvpp >= 0, "vddc_ripple_mvpp must not be negative");
}

}  // namespace quelor
