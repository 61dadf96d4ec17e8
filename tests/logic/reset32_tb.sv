// Icarus reset test of quelor_logic32: counts output bits that are ever x or z
`timescale 1ns / 1ps

module reset32_tb;

  localparam int RESET_CYCLES = 32;
  localparam int RUN_CYCLES   = 1000;
  localparam int OUTPUT_BITS  = 118;

  logic        clk400 = 1'b0;
  logic        rst_n;
  logic [15:0] rx_bits;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  logic [31:0] pi_sel;
  logic [15:0] word, prbs_errors, reg_rdata;
  logic [1:0]  pi_sign;
  logic [7:0]  pa_dac;
  logic [5:0]  trim_d0, trim_d1, trim_d2, trim_d3;
  logic        word_valid, clk200, locked, timeout;

  quelor_logic32 dut (.*);

  always #1.25 clk400 = ~clk400;

  // Inputs change on the falling edge from a fixed seed, and reg_addr walks every address
  integer seed = 7;

  initial begin
    rst_n     = 1'b0;
    rx_bits   = 16'd0;
    reg_addr  = 5'd0;
    reg_wdata = 16'd0;
    reg_we    = 1'b0;
  end

  always @(negedge clk400) begin
    rx_bits   <= 16'($random(seed));
    reg_addr  <= 5'($random(seed));
    reg_wdata <= 16'($random(seed));
  end

  // Unknown bits, sampled on every falling edge from the fourth cycle of reset on
  logic [OUTPUT_BITS-1:0] outputs, unknown;
  int cycle = 0;
  int count;

  assign outputs = {pi_sel, pi_sign, pa_dac, trim_d0, trim_d1, trim_d2, trim_d3, word, word_valid,
                    clk200, locked, timeout, prbs_errors, reg_rdata};

  initial unknown = '0;

  always @(negedge clk400) begin
    cycle <= cycle + 1;
    if (cycle == RESET_CYCLES) rst_n <= 1'b1;
    if (cycle >= 4)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] <= 1'b1;
    if (cycle == RESET_CYCLES + RUN_CYCLES) begin
      count = 0;
      for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
      $display("reset_unknowns = %0d", count);
      $finish(0);
    end
  end

endmodule
