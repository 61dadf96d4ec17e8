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
  assign clk250 = count[0];
  assign clk125 = count[1];
  assign phase  = count[0];

endmodule
