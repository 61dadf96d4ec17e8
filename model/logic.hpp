// The Verilated logic of either rate, clocked one rx_bits group at a time
#pragma once

#include <cstdint>
#include <memory>

namespace quelor {

struct LogicPins {
  int data_code = 0;
  int edge_code = 0;
  uint32_t data_select = 0, edge_select = 0;
  uint8_t data_sign = 0, edge_sign = 0;
  int dac = 0;
  int trim0 = 0;
  int trim1 = 0;
  int trim2 = 0;
  int trim3 = 0;
  uint16_t word = 0;
  bool word_valid = false;
  bool word_clock = false;  // clk125, or clk200 in the quarter-rate build
  bool locked = false;
  bool timeout = false;
  uint16_t prbs_errors = 0;
  uint16_t reg_rdata = 0;
};

class Logic {
 public:
  // quelor_logic, or quelor_logic32 for the quarter rate
  explicit Logic(bool quarter_rate = false);
  ~Logic();
  Logic(const Logic&) = delete;
  Logic& operator=(const Logic&) = delete;

  // rst_n asserts at once and releases on the next clock
  void reset(bool asserted);

  // one clk500 (clk400) period with rx_bits captured on its rising edge, after which the pins are read
  LogicPins clock(uint16_t rx_bits);

  const LogicPins& pins() const { return pins_; }
  bool quarter_rate() const { return quarter_rate_; }

  struct Top;

 private:
  bool quarter_rate_;
  std::unique_ptr<Top> top_;
  LogicPins pins_;
};

}  // namespace quelor
