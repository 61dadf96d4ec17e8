// The Verilated logic, clocked one clk500 period at a time
#pragma once

#include <cstdint>
#include <memory>

class VerilatedContext;
class Vquelor_logic;

namespace quelor {

struct LogicPins {
  int data_code = 0;
  int edge_code = 0;
  uint16_t data_select = 0, edge_select = 0;
  uint8_t data_sign = 0, edge_sign = 0;
  int dac = 0;
  int trim0 = 0;
  int trim1 = 0;
  uint16_t word = 0;
  bool word_valid = false;
  bool clk125 = false;
  bool locked = false;
  bool timeout = false;
  uint16_t prbs_errors = 0;
  uint16_t reg_rdata = 0;
};

class Logic {
 public:
  Logic();
  ~Logic();
  Logic(const Logic&) = delete;
  Logic& operator=(const Logic&) = delete;

  // rst_n asserts at once and releases on the next clock
  void reset(bool asserted);

  // one clk500 period with rx_bits captured on its rising edge, after which the pins are read
  LogicPins clock(uint8_t rx_bits);

  const LogicPins& pins() const { return pins_; }

 private:
  void read_pins();

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vquelor_logic> top_;
  LogicPins pins_;
};

}  // namespace quelor
