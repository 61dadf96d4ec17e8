// Word clocks divided from the recovered clock: clk250 and clk125 from clk500, or clk200 from clk400
module quelor_clock_div #(
  parameter bit QUARTER_RATE = 1'b0
) (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_half,
  output logic clk_word,
  output logic phase
);

  localparam int STAGES = QUARTER_RATE ? 1 : 2;

  logic [STAGES-1:0] count;

  always_ff @(posedge clk_in or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 1'b1;

  // Each clock is a register output, so it cannot glitch
  assign phase = count[0];

  // In synthesis each clock leaves through a buffer cell, which is where the flow's SDC defines it,
  // because the clock-tree builder fails on a generated clock set on a register's own output.
  // The quarter-rate build has no half clock, and its clk_half stays low.
`ifdef SYNTHESIS
  sg13g2_buf_2 u_word_root (.A(count[STAGES-1]), .X(clk_word));
  if (QUARTER_RATE) begin : g_no_half
    assign clk_half = 1'b0;
  end else begin : g_half
    sg13g2_buf_2 u_half_root (.A(count[0]), .X(clk_half));
  end
`else
  assign clk_word = count[STAGES-1];
  assign clk_half = QUARTER_RATE ? 1'b0 : count[0];
`endif

endmodule
