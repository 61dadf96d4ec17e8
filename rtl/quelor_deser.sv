// 2 Gb/s deserialiser top, Verilated alone for the lane replay
module quelor_deser (
  input  logic        clk500,
  input  logic        rst_n,
  input  logic [7:0]  rx_bits,
  output logic        clk125,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        word_valid
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] group_votes;
  /* verilator lint_on UNUSEDSIGNAL */

  quelor_deser_core u_deser (
    .clk_in      (clk500),
    .rst_n       (rst_n),
    .rx_bits     (rx_bits),
    .clk_word    (clk125),
    .data_word   (data_word),
    .edge_word   (edge_word),
    .group_votes (group_votes),
    .word_valid  (word_valid)
  );

endmodule
