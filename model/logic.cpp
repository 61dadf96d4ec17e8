#include "logic.hpp"

#include "Vquelor_logic.h"
#include "Vquelor_logic32.h"
#include "picode.hpp"
#include "verilated.h"

namespace quelor {

struct Logic::Top {
  virtual ~Top() = default;
  virtual void set_reset(bool asserted) = 0;
  virtual void clock(uint16_t rx_bits, LogicPins& pins) = 0;
  virtual void read(LogicPins& pins) = 0;
};

namespace {

template <typename Model>
struct Common : Logic::Top {
  VerilatedContext context;
  Model model{&context};

  ~Common() override { model.final(); }

  void set_reset(bool asserted) override {
    model.rst_n = asserted ? 0 : 1;
    model.eval();
  }

  void status(LogicPins& pins) {
    pins.dac = model.pa_dac;
    pins.trim0 = model.trim_d0;
    pins.trim1 = model.trim_d1;
    pins.word = model.word;
    pins.word_valid = model.word_valid;
    pins.locked = model.locked;
    pins.timeout = model.timeout;
    pins.prbs_errors = model.prbs_errors;
    pins.reg_rdata = model.reg_rdata;
  }
};

struct FullRate : Common<Vquelor_logic> {
  FullRate() {
    model.clk500 = 0;
    model.rst_n = 0;
    model.rx_bits = 0;
    model.reg_addr = 0;
    model.reg_wdata = 0;
    model.reg_we = 0;
    model.eval();
  }

  void clock(uint16_t rx_bits, LogicPins& pins) override {
    model.rx_bits = static_cast<uint8_t>(rx_bits);
    model.clk500 = 1;
    model.eval();
    read(pins);
    model.clk500 = 0;
    model.eval();
  }

  void read(LogicPins& pins) override {
    status(pins);
    pins.trim2 = pins.trim3 = kTrimMid;
    pins.data_select = model.pi_data_sel;
    pins.edge_select = model.pi_edge_sel;
    pins.data_sign = model.pi_data_sign;
    pins.edge_sign = model.pi_edge_sign;
    pins.data_code = pi_code(pins.data_select, pins.data_sign, 16);
    pins.edge_code = pi_code(pins.edge_select, pins.edge_sign, 16);
    pins.word_clock = model.clk125;
  }
};

// one select word and one sign pair drive all four interpolators
struct QuarterRate : Common<Vquelor_logic32> {
  QuarterRate() {
    model.clk400 = 0;
    model.rst_n = 0;
    model.rx_bits = 0;
    model.reg_addr = 0;
    model.reg_wdata = 0;
    model.reg_we = 0;
    model.eval();
  }

  void clock(uint16_t rx_bits, LogicPins& pins) override {
    model.rx_bits = rx_bits;
    model.clk400 = 1;
    model.eval();
    read(pins);
    model.clk400 = 0;
    model.eval();
  }

  void read(LogicPins& pins) override {
    status(pins);
    pins.trim2 = model.trim_d2;
    pins.trim3 = model.trim_d3;
    pins.data_select = pins.edge_select = model.pi_sel;
    pins.data_sign = pins.edge_sign = model.pi_sign;
    pins.data_code = pins.edge_code = pi_code(pins.data_select, pins.data_sign, 32);
    pins.word_clock = model.clk200;
  }
};

}  // namespace

Logic::Logic(bool quarter_rate) : quarter_rate_(quarter_rate) {
  if (quarter_rate) top_ = std::make_unique<QuarterRate>();
  else top_ = std::make_unique<FullRate>();
  top_->read(pins_);
}

Logic::~Logic() = default;

void Logic::reset(bool asserted) { top_->set_reset(asserted); }

LogicPins Logic::clock(uint16_t rx_bits) {
  top_->clock(rx_bits, pins_);
  return pins_;
}

}  // namespace quelor
