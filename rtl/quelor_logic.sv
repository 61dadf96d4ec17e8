// 2 Gb/s logic top on clk500
module quelor_logic (
  input  logic        clk500,
  input  logic        rst_n,
  input  logic [7:0]  rx_bits,

  output logic [15:0] pi_data_sel,
  output logic [15:0] pi_edge_sel,
  output logic [1:0]  pi_data_sign,
  output logic [1:0]  pi_edge_sign,
  output logic [7:0]  pa_dac,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,

  output logic [15:0] word,
  output logic        word_valid,
  output logic        clk125,

  output logic        locked,
  output logic        timeout,
  output logic [15:0] prbs_errors,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  logic [5:0] trim [2];

  assign trim_d0 = trim[0];
  assign trim_d1 = trim[1];

  quelor_logic_core u_core (
    .clk_in       (clk500),
    .rst_n        (rst_n),
    .rx_bits      (rx_bits),
    .pi_data_sel  (pi_data_sel),
    .pi_edge_sel  (pi_edge_sel),
    .pi_data_sign (pi_data_sign),
    .pi_edge_sign (pi_edge_sign),
    .pa_dac       (pa_dac),
    .trim         (trim),
    .word         (word),
    .word_valid   (word_valid),
    .clk_word     (clk125),
    .locked       (locked),
    .timeout      (timeout),
    .prbs_errors  (prbs_errors),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata)
  );

endmodule
