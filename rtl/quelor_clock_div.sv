// clk250 and clk125 divided from clk500
module quelor_clock_div (
  input  logic clk500,
  input  logic rst_n,
  output logic clk250,
  output logic clk125,
  output logic phase
);

  logic [1:0] count;

  always_ff @(posedge clk500 or negedge rst_n)
    if (!rst_n) count <= 2'd0;
    else        count <= count + 2'd1;

  // Each clock is a register output, so it cannot glitch
  assign phase = count[0];

  // In synthesis each clock leaves through a buffer cell, which is where the flow's SDC defines it,
  // because the clock-tree builder fails on a generated clock set on a register's own output.
`ifdef SYNTHESIS
  sg13g2_buf_2 u_clk250_root (.A(count[0]), .X(clk250));
  sg13g2_buf_2 u_clk125_root (.A(count[1]), .X(clk125));
`else
  assign clk250 = count[0];
  assign clk125 = count[1];
`endif

endmodule
