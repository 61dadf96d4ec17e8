// Quarter-rate logic top on clk400, one interpolator code for all four interpolators
module quelor_logic32 (
  input  logic        clk400,
  input  logic        rst_n,
  input  logic [15:0] rx_bits,

  output logic [31:0] pi_sel,
  output logic [1:0]  pi_sign,
  output logic [7:0]  pa_dac,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_d2,
  output logic [5:0]  trim_d3,

  output logic [15:0] word,
  output logic        word_valid,
  output logic        clk200,

  output logic        locked,
  output logic        timeout,
  output logic [15:0] prbs_errors,

  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  logic [5:0] trim [4];

  assign trim_d0 = trim[0];
  assign trim_d1 = trim[1];
  assign trim_d2 = trim[2];
  assign trim_d3 = trim[3];

  // The core's separate edge pins are tied low in this build
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] edge_sel;
  logic [1:0]  edge_sign;
  /* verilator lint_on UNUSEDSIGNAL */

  quelor_logic_core #(.QUARTER_RATE(1'b1)) u_core (
    .clk_in       (clk400),
    .rst_n        (rst_n),
    .rx_bits      (rx_bits),
    .pi_data_sel  (pi_sel),
    .pi_edge_sel  (edge_sel),
    .pi_data_sign (pi_sign),
    .pi_edge_sign (edge_sign),
    .pa_dac       (pa_dac),
    .trim         (trim),
    .word         (word),
    .word_valid   (word_valid),
    .clk_word     (clk200),
    .locked       (locked),
    .timeout      (timeout),
    .prbs_errors  (prbs_errors),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata)
  );

endmodule
