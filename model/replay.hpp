// Lane rx_bits replayed through the Verilated deserialiser
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace quelor {

struct ReplayResult {
  long bits = 0;
  long errors = 0;
  long edge_checked = 0;
  long edge_errors = 0;
  long shift = 0;
};

// serial data and edge bits of the deserialiser's words, oldest first, for rx_bits fed from reset
struct Deserialised {
  std::vector<int> data;
  std::vector<int> edges;
};
// quelor_deser takes 8-bit rx_bits groups, quelor_deser32 the quarter rate's 16-bit ones
Deserialised deserialise(const std::vector<uint16_t>& rx, int idle_groups, bool quarter_rate = false);

ReplayResult replay(const std::vector<uint16_t>& rx, const std::vector<int>& sent, bool quarter_rate = false);

std::vector<uint16_t> read_rx_file(const std::string& path, bool quarter_rate = false);
std::vector<int> read_sent_file(const std::string& path);

}  // namespace quelor
