#include "replay.hpp"

#include <algorithm>
#include <fstream>
#include <memory>
#include <type_traits>

#include "Vquelor_deser.h"
#include "Vquelor_deser32.h"
#include "params.hpp"
#include "verilated.h"

namespace quelor {

namespace {

constexpr int kResetGroups = 8;
constexpr int kIdleGroups = 32;

long read_whole(const std::string& line, const std::string& where, long top) {
  size_t used = 0;
  long value = -1;
  try {
    value = std::stol(line, &used);
  } catch (const std::exception&) {
    throw ModelError(where + ": not a whole number: '" + line + "'");
  }
  while (used < line.size() && (line[used] == ' ' || line[used] == '\r' || line[used] == '\t')) ++used;
  if (used != line.size() || value < 0 || value > top) throw ModelError(where + ": bad value '" + line + "'");
  return value;
}

template <typename T>
std::vector<T> read_numbers(const std::string& path, long top) {
  std::ifstream file(path);
  if (!file) throw ModelError("cannot read '" + path + "'");
  std::vector<T> values;
  std::string line;
  long number = 0;
  while (std::getline(file, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    values.push_back(static_cast<T>(read_whole(line, path + ":" + std::to_string(number), top)));
  }
  if (values.empty()) throw ModelError("'" + path + "' holds no values");
  return values;
}

}  // namespace

std::vector<uint16_t> read_rx_file(const std::string& path, bool quarter_rate) {
  return read_numbers<uint16_t>(path, quarter_rate ? 65535 : 255);
}
std::vector<int> read_sent_file(const std::string& path) { return read_numbers<int>(path, 1); }

namespace {

template <typename Deser>
void feed(Deser& deser, const std::vector<uint16_t>& rx, int idle_groups, Deserialised& result) {
  // idle groups ahead of the stream carry the deserialiser past its fill after reset, so no bit is lost there
  auto clock_pin = [&deser]() -> auto& {
    if constexpr (std::is_same_v<Deser, Vquelor_deser>) return deser.clk500;
    else return deser.clk400;
  };
  auto word_clock = [&deser]() {
    if constexpr (std::is_same_v<Deser, Vquelor_deser>) return deser.clk125;
    else return deser.clk200;
  };
  clock_pin() = 0;
  deser.rst_n = 0;
  deser.rx_bits = 0;
  deser.eval();

  bool last_word_clock = false;
  auto clock = [&](uint16_t rx_bits) {
    deser.rx_bits = rx_bits;
    clock_pin() = 1;
    deser.eval();
    if (word_clock() && !last_word_clock && deser.word_valid) {
      for (int bit = 0; bit < 16; ++bit) {
        result.data.push_back((deser.data_word >> bit) & 1);
        result.edges.push_back((deser.edge_word >> bit) & 1);
      }
    }
    last_word_clock = word_clock();
    clock_pin() = 0;
    deser.eval();
  };

  for (int group = 0; group < kResetGroups; ++group) clock(0);
  deser.rst_n = 1;
  deser.eval();
  for (int group = 0; group < idle_groups; ++group) clock(0);
  for (uint16_t rx_bits : rx) clock(rx_bits);
  for (int group = 0; group < idle_groups; ++group) clock(0);
  deser.final();
}

}  // namespace

Deserialised deserialise(const std::vector<uint16_t>& rx, int idle_groups, bool quarter_rate) {
  VerilatedContext context;
  Deserialised result;
  if (quarter_rate) {
    Vquelor_deser32 deser(&context);
    feed(deser, rx, idle_groups, result);
  } else {
    for (uint16_t rx_bits : rx)
      if (rx_bits > 0xFF) throw ModelError("an rx_bits group of the 2 Gb/s lane has 8 bits");
    Vquelor_deser deser(&context);
    feed(deser, rx, idle_groups, result);
  }
  return result;
}

ReplayResult replay(const std::vector<uint16_t>& rx, const std::vector<int>& sent, bool quarter_rate) {
  // Where the rx stream's bits come out: a marker on group 0's first data bit in time and group 1's
  // last must land one group's data bits twice over, less one, apart, which also checks the bit order.
  if (rx.size() < 2) throw ModelError("replay needs at least two rx_bits groups");
  const Params layout = rate_structure(quarter_rate);
  const int data_bits = 2 * layout.data_slicers();
  int first = 0, last = 0;
  auto time_of = [&layout](int index) {
    int slicer = index / 2;
    return (index % 2 - layout.slicer_lag[slicer]) * layout.data_slicers() + layout.slicer_place_ui[slicer];
  };
  for (int index = 1; index < data_bits; ++index) {
    if (time_of(index) < time_of(first)) first = index;
    if (time_of(index) > time_of(last)) last = index;
  }
  std::vector<uint16_t> marker(rx.size(), 0);
  marker[0] = static_cast<uint16_t>(1u << first);
  marker[1] = static_cast<uint16_t>(1u << last);
  Deserialised probe = deserialise(marker, kIdleGroups, quarter_rate);
  std::vector<long> ones;
  for (size_t index = 0; index < probe.data.size(); ++index)
    if (probe.data[index]) ones.push_back(static_cast<long>(index));
  if (ones.size() != 2 || ones[1] - ones[0] != 2 * data_bits - 1)
    throw ModelError("deserialiser did not place the marker bits in serial order");
  const long origin = ones[0];

  Deserialised out = deserialise(rx, kIdleGroups, quarter_rate);
  const long real_bits = data_bits * static_cast<long>(rx.size());

  // output bit origin + i is serial bit i of the rx stream
  std::vector<int> data, edges;
  for (long serial = 0; serial < real_bits; ++serial) {
    long position = origin + serial;
    if (position < 0 || position >= static_cast<long>(out.data.size())) continue;
    data.push_back(out.data[position]);
    edges.push_back(out.edges[position]);
  }
  // the placement with the fewest mismatches, with every received bit inside the sent ones
  const long received = static_cast<long>(data.size());
  const long count = static_cast<long>(sent.size());
  if (received == 0) throw ModelError("replay received no bits");
  if (received > count) throw ModelError("replay received more bits than were sent");
  ReplayResult best;
  best.errors = -1;
  best.bits = received;
  for (long shift = 0; shift + received <= count; ++shift) {
    long errors = 0;
    for (long index = 0; index < received; ++index) errors += data[index] != sent[index + shift];
    if (best.errors < 0 || errors < best.errors) {
      best.errors = errors;
      best.shift = shift;
    }
  }

  // an edge sample between two equal sent bits must equal them
  for (long index = 0; index + 1 < received; ++index) {
    long at = index + best.shift;
    if (at + 1 >= count) continue;
    if (sent[at] != sent[at + 1]) continue;
    ++best.edge_checked;
    best.edge_errors += edges[index] != sent[at];
  }
  return best;
}

}  // namespace quelor
