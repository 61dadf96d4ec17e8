#include "logic.hpp"

#include "Vquelor_logic.h"
#include "picode.hpp"
#include "verilated.h"

namespace quelor {

Logic::Logic() : context_(new VerilatedContext), top_(new Vquelor_logic(context_.get())) {
  top_->clk500 = 0;
  top_->rst_n = 0;
  top_->rx_bits = 0;
  top_->reg_addr = 0;
  top_->reg_wdata = 0;
  top_->reg_we = 0;
  top_->eval();
  read_pins();
}

Logic::~Logic() { top_->final(); }

void Logic::reset(bool asserted) {
  top_->rst_n = asserted ? 0 : 1;
  top_->eval();
}

LogicPins Logic::clock(uint8_t rx_bits) {
  top_->rx_bits = rx_bits;
  top_->clk500 = 1;
  top_->eval();
  read_pins();
  top_->clk500 = 0;
  top_->eval();
  return pins_;
}

void Logic::read_pins() {
  pins_.data_select = top_->pi_data_sel;
  pins_.edge_select = top_->pi_edge_sel;
  pins_.data_sign = top_->pi_data_sign;
  pins_.edge_sign = top_->pi_edge_sign;
  pins_.data_code = pi_code(pins_.data_select, pins_.data_sign);
  pins_.edge_code = pi_code(pins_.edge_select, pins_.edge_sign);
  pins_.dac = top_->pa_dac;
  pins_.trim0 = top_->trim_d0;
  pins_.trim1 = top_->trim_d1;
  pins_.word = top_->word;
  pins_.word_valid = top_->word_valid;
  pins_.clk125 = top_->clk125;
  pins_.locked = top_->locked;
  pins_.timeout = top_->timeout;
  pins_.prbs_errors = top_->prbs_errors;
  pins_.reg_rdata = top_->reg_rdata;
}

}  // namespace quelor
