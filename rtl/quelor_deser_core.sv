// Deserialiser from rx_bits to data and edge words on the word clock, for either rate
//
// At 2 Gb/s two clk500 groups are paired, two pairs make a word on clk250, and clk125 takes it.
// In the quarter-rate build two clk400 groups are paired and clk200 takes the pair, together with
// each group's counts of early and late transitions, so that the CDR only has to add four small
// numbers on the word clock. Each group's early and late transitions are marked as it is
// captured, and they are counted in the clk400 period before the word register takes them.
// Every clock is divided from the input clock here, so the latency is fixed and there is no
// elastic buffer. Bit 0 of data_word is the oldest bit, and edge_word bit i is the edge sample
// taken half a UI after data_word bit i.
module quelor_deser_core #(
  parameter bit QUARTER_RATE = 1'b0,
  parameter int GROUP_BITS   = QUARTER_RATE ? 16 : 8
) (
  input  logic                  clk_in,
  input  logic                  rst_n,
  input  logic [GROUP_BITS-1:0] rx_bits,
  output logic                  clk_word,
  output logic [15:0]           data_word,
  output logic [15:0]           edge_word,
  output logic [15:0]           group_votes,
  output logic                  word_valid
);

  logic rst_fast_n;
  logic phase;

  // There is no half clock in the quarter-rate build
  /* verilator lint_off UNUSEDSIGNAL */
  logic clk_half;
  /* verilator lint_on UNUSEDSIGNAL */

  quelor_reset_sync u_reset (
    .clk        (clk_in),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fast_n)
  );

  quelor_clock_div #(.QUARTER_RATE(QUARTER_RATE)) u_div (
    .clk_in   (clk_in),
    .rst_n    (rst_fast_n),
    .clk_half (clk_half),
    .clk_word (clk_word),
    .phase    (phase)
  );

  logic [15:0] data_serial, edge_serial;
  logic [15:0] votes_next;

  if (!QUARTER_RATE) begin : g_full

    // 500 MHz stage
    // pair changes only on the clk500 edges where clk250 falls, so the 250 MHz stage samples it
    // a full clk500 period after it was launched and never on the edge that launches it.
    logic [7:0]  early_group;
    logic [15:0] pair;

    always_ff @(posedge clk_in or negedge rst_fast_n)
      if (!rst_fast_n) begin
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

    always_ff @(posedge clk_half or negedge rst_fast_n)
      if (!rst_fast_n) begin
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
    always_comb
      for (int group = 0; group < 4; group++) begin
        data_serial[4*group +: 4] = {quad[8*group + 1], quad[8*group + 3], quad[8*group + 0], quad[8*group + 2]};
        edge_serial[4*group +: 4] = {quad[8*group + 5], quad[8*group + 7], quad[8*group + 4], quad[8*group + 6]};
      end

    assign votes_next = '0;

  end else begin : g_quarter

    // Votes of the incoming group
    // A transition votes early when its edge sample equals the bit before it and late when it
    // equals the bit after. The first transition of a group uses the data bit and edge sample
    // before it, which come from the group captured just before, so that the votes of each
    // group can be marked as it is captured.
    logic [15:0] early_group;
    logic [2:0]  previous;
    logic [31:0] pair;
    logic [8:0]  data_run;
    logic [7:0]  edge_run;
    logic [15:0] marks;

    // previous: D2 newer, the last data bit (D1 newer) and the last edge sample (E1 newer)
    assign previous = phase ? {early_group[5], early_group[3], early_group[11]} : {pair[21], pair[19], pair[27]};

    // D3, E2 and E3 lag one data-clock period, so a group's data bits run D2 newer of the group
    // before, then D3 older, D0 older, D1 older, D2 older, D3 newer, D0 newer, D1 newer (rx_bits
    // 6, 0, 2, 4, 7, 1, 3). Their edge samples are E2 older, E3 older, E0 older, E1 older,
    // E2 newer, E3 newer, E0 newer, E1 newer (rx_bits 12, 14, 8, 10, 13, 15, 9, 11).
    assign data_run = {rx_bits[3], rx_bits[1], rx_bits[7], rx_bits[4], rx_bits[2], rx_bits[0], rx_bits[6],
                       previous[2], previous[1]};
    assign edge_run = {rx_bits[9], rx_bits[15], rx_bits[13], rx_bits[10], rx_bits[8], rx_bits[14], rx_bits[12],
                       previous[0]};

    always_comb
      for (int i = 0; i < 8; i++) begin
        marks[i]     = (data_run[i] ^ data_run[i+1]) & (edge_run[i] == data_run[i]);
        marks[8 + i] = (data_run[i] ^ data_run[i+1]) & (edge_run[i] != data_run[i]);
      end

    // 400 MHz stage
    // As at 2 Gb/s, pair changes only on the clk400 edges where clk200 falls. boundary keeps the
    // last pair's D2 newer sample for the next word, and group_marks both groups' early and late
    // marks.
    logic [15:0] early_marks;
    logic [31:0] group_marks;
    logic        boundary;

    always_ff @(posedge clk_in or negedge rst_fast_n)
      if (!rst_fast_n) begin
        early_group <= '0;
        early_marks <= '0;
        pair        <= '0;
        group_marks <= '0;
        boundary    <= 1'b0;
      end else if (!phase) begin
        early_group <= rx_bits;
        early_marks <= marks;
      end else begin
        pair        <= {rx_bits, early_group};
        group_marks <= {marks, early_marks};
        boundary    <= pair[16 + 5];
      end

    // Serial order of the word, as for the votes
    always_comb
      for (int group = 0; group < 2; group++) begin
        data_serial[8*group +: 8] = {pair[16*group + 3], pair[16*group + 1], pair[16*group + 7], pair[16*group + 4],
                                     pair[16*group + 2], pair[16*group + 0], pair[16*group + 6],
                                     group == 0 ? boundary : pair[5]};
        edge_serial[8*group +: 8] = {pair[16*group + 11], pair[16*group + 9], pair[16*group + 15], pair[16*group + 13],
                                     pair[16*group + 10], pair[16*group + 8], pair[16*group + 14], pair[16*group + 12]};
      end

    // Each group's early and late counts, from carry-save ones counters
    // The CDR takes the difference on the word clock, because the counts and their difference
    // together missed the half clk200 period from group_marks to the word register.
    function automatic logic [3:0] ones8(input logic [7:0] b);
      logic s1, c1, s2, c2, s3, c3, s5, c5;
      {c1, s1} = 2'(b[0]) + 2'(b[1]) + 2'(b[2]);
      {c2, s2} = 2'(b[3]) + 2'(b[4]) + 2'(b[5]);
      {c3, s3} = 2'(s1) + 2'(s2) + 2'(b[6]);
      {c5, s5} = 2'(c1) + 2'(c2) + 2'(c3);
      ones8 = {3'd0, s3} + {3'd0, b[7]} + {2'd0, s5, 1'b0} + {1'b0, c5, 2'b0};
    endfunction

    assign votes_next = {ones8(group_marks[31:24]), ones8(group_marks[23:16]),
                         ones8(group_marks[15:8]), ones8(group_marks[7:0])};

  end

  // Word register
  logic [1:0] fill;

  always_ff @(posedge clk_word or negedge rst_fast_n)
    if (!rst_fast_n) begin
      data_word   <= '0;
      edge_word   <= '0;
      group_votes <= '0;
      fill        <= 2'd0;
      word_valid  <= 1'b0;
    end else begin
      data_word   <= data_serial;
      edge_word   <= edge_serial;
      group_votes <= votes_next;
      if (fill != 2'd3) fill <= fill + 2'd1;
      word_valid <= (fill == 2'd3);
    end

endmodule
