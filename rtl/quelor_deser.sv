// Deserialiser from rx_bits at 500 MHz to data and edge words at 125 MHz
//
// Two clk500 groups are paired for the 250 MHz stage, and two pairs make the 32 bits of a word,
// which are put in serial order on clk125. Every clock is divided from clk500 here, so the
// latency is fixed and there is no elastic buffer. Bit 0 of data_word is the oldest bit, and
// edge_word bit i is the edge sample taken half a UI after data_word bit i.
module quelor_deser (
  input  logic        clk500,
  input  logic        rst_n,
  input  logic [7:0]  rx_bits,
  output logic        clk125,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        word_valid
);

  logic       rst500_n;
  logic       clk250;
  logic       phase;

  quelor_reset_sync u_reset (
    .clk        (clk500),
    .rst_n      (rst_n),
    .rst_sync_n (rst500_n)
  );

  quelor_clock_div u_div (
    .clk500 (clk500),
    .rst_n  (rst500_n),
    .clk250 (clk250),
    .clk125 (clk125),
    .phase  (phase)
  );

  // 500 MHz stage
  // pair changes only on the clk500 edges where clk250 falls, so the 250 MHz stage samples it
  // a full clk500 period after it was launched and never on the edge that launches it.
  logic [7:0]  early_group;
  logic [15:0] pair;

  always_ff @(posedge clk500 or negedge rst500_n)
    if (!rst500_n) begin
      early_group <= '0;
      pair        <= '0;
    end else if (!phase) begin
      early_group <= rx_bits;
    end else begin
      pair <= {rx_bits, early_group};
    end

  // 250 MHz stage
  // quad is written on the clk250 edge 2 ns ahead of the rising edge of clk125 and held for
  // the rest of the word.
  logic        half;
  logic [15:0] first_pair;
  logic [31:0] quad;

  always_ff @(posedge clk250 or negedge rst500_n)
    if (!rst500_n) begin
      half       <= 1'b0;
      first_pair <= '0;
      quad       <= '0;
    end else begin
      half <= ~half;
      if (half) first_pair <= pair;
      else      quad       <= {pair, first_pair};
    end

  // Serial order
  // A group reads D1 older, D0 older, D1 newer, D0 newer (rx_bits 2, 0, 3, 1), and the edge
  // sample after each comes from E1 older, E0 older, E1 newer, E0 newer (rx_bits 6, 4, 7, 5).
  logic [15:0] data_serial, edge_serial;

  always_comb
    for (int group = 0; group < 4; group++) begin
      data_serial[4*group +: 4] = {quad[8*group + 1], quad[8*group + 3], quad[8*group + 0], quad[8*group + 2]};
      edge_serial[4*group +: 4] = {quad[8*group + 5], quad[8*group + 7], quad[8*group + 4], quad[8*group + 6]};
    end

  // Word register
  logic [1:0] fill;

  always_ff @(posedge clk125 or negedge rst500_n)
    if (!rst500_n) begin
      data_word  <= '0;
      edge_word  <= '0;
      fill       <= 2'd0;
      word_valid <= 1'b0;
    end else begin
      data_word <= data_serial;
      edge_word <= edge_serial;
      if (fill != 2'd3) fill <= fill + 2'd1;
      word_valid <= (fill == 2'd3);
    end

endmodule
