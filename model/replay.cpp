#include "replay.hpp"

#include <algorithm>
#include <fstream>
#include <memory>

#include "Vquelor_deser.h"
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

std::vector<uint8_t> read_rx_file(const std::string& path) { return read_numbers<uint8_t>(path, 255); }
std::vector<int> read_sent_file(const std::string& path) { return read_numbers<int>(path, 1); }

Deserialised deserialise(const std::vector<uint8_t>& rx, int idle_groups) {
  // idle groups ahead of the stream carry the deserialiser past its fill after reset, so no bit is lost there
  VerilatedContext context;
  Vquelor_deser deser(&context);
  deser.clk500 = 0;
  deser.rst_n = 0;
  deser.rx_bits = 0;
  deser.eval();

  Deserialised result;
  bool last_clk125 = false;
  auto clock = [&](uint8_t rx_bits) {
    deser.rx_bits = rx_bits;
    deser.clk500 = 1;
    deser.eval();
    if (deser.clk125 && !last_clk125 && deser.word_valid) {
      for (int bit = 0; bit < 16; ++bit) {
        result.data.push_back((deser.data_word >> bit) & 1);
        result.edges.push_back((deser.edge_word >> bit) & 1);
      }
    }
    last_clk125 = deser.clk125;
    deser.clk500 = 0;
    deser.eval();
  };

  for (int group = 0; group < kResetGroups; ++group) clock(0);
  deser.rst_n = 1;
  deser.eval();
  for (int group = 0; group < idle_groups; ++group) clock(0);
  for (uint8_t rx_bits : rx) clock(rx_bits);
  for (int group = 0; group < idle_groups; ++group) clock(0);
  deser.final();
  return result;
}

ReplayResult replay(const std::vector<uint8_t>& rx, const std::vector<int>& sent) {
  // Where the rx stream's bits come out: a marker in D1 older of group 0 and D0 newer of group 1
  // must land seven serial bits apart, which also checks the word's bit order.
  if (rx.size() < 2) throw ModelError("replay needs at least two rx_bits groups");
  std::vector<uint8_t> marker(rx.size(), 0);
  marker[0] = 1u << 2;
  marker[1] = 1u << 1;
  Deserialised probe = deserialise(marker, kIdleGroups);
  std::vector<long> ones;
  for (size_t index = 0; index < probe.data.size(); ++index)
    if (probe.data[index]) ones.push_back(static_cast<long>(index));
  if (ones.size() != 2 || ones[1] - ones[0] != 7)
    throw ModelError("deserialiser did not place the marker bits in serial order");
  const long origin = ones[0];

  Deserialised out = deserialise(rx, kIdleGroups);
  const long real_bits = 4 * static_cast<long>(rx.size());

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
