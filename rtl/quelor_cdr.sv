// Bang-bang CDR with a second-order loop filter
//
// Every word the 16 data and 16 edge samples vote early or late, and the majority moves the
// phase. The phase is kept in 1/1024 of a code: the proportional path adds one code toward the
// vote and the integral path adds its learnt rate every word, and we clamp the sum to one code
// so the interpolator moves by one unit cell at most. The new code goes straight into the
// select and sign registers, one word clock after the word register.
module quelor_cdr #(
  parameter int KI         = 8,
  parameter int FREQ_LIMIT = 768
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data_word,
  input  logic [15:0] edge_word,
  input  logic        prop_enable,
  input  logic        int_enable,
  input  logic        advance_enable,
  input  logic        force_enable,
  input  logic [5:0]  force_code,
  output logic        vote_early,
  output logic        vote_late,
  output logic [5:0]  code,
  output logic [15:0] freq,
  output logic [15:0] pi_data_sel,
  output logic [15:0] pi_edge_sel,
  output logic [1:0]  pi_data_sign,
  output logic [1:0]  pi_edge_sign
);

  localparam logic [15:0] ONE_CODE = 16'd1024;
  localparam logic [15:0] KI_STEP  = 16'(KI);
  localparam logic signed [15:0] FREQ_TOP = 16'(FREQ_LIMIT);

  // Phase detector
  // The vote across the word boundary uses the last data bit and edge sample of the previous word.
  logic        last_data, last_edge;
  logic [16:0] data_run;
  logic [15:0] edge_run;
  logic [15:0] early, late;

  assign data_run = {data_word, last_data};
  assign edge_run = {edge_word[14:0], last_edge};

  always_comb
    for (int i = 0; i < 16; i++) begin
      early[i] = (data_run[i] ^ data_run[i+1]) & (edge_run[i] == data_run[i]);
      late[i]  = (data_run[i] ^ data_run[i+1]) & (edge_run[i] != data_run[i]);
    end

  // Vote: the sign of (early - late) over the word, summed as a balanced tree
  logic signed [2:0] pair_sum [8];
  logic signed [3:0] quad_sum [4];
  logic signed [4:0] half_sum [2];
  logic signed [5:0] vote_sum;

  always_comb begin
    for (int i = 0; i < 8; i++)
      pair_sum[i] = 3'(signed'({1'b0, early[2*i]}) - signed'({1'b0, late[2*i]})) +
                    3'(signed'({1'b0, early[2*i + 1]}) - signed'({1'b0, late[2*i + 1]}));
    for (int i = 0; i < 4; i++) quad_sum[i] = 4'(pair_sum[2*i]) + 4'(pair_sum[2*i + 1]);
    for (int i = 0; i < 2; i++) half_sum[i] = 5'(quad_sum[2*i]) + 5'(quad_sum[2*i + 1]);
    vote_sum = 6'(half_sum[0]) + 6'(half_sum[1]);
  end

  assign vote_early = vote_sum > 6'sd0;
  assign vote_late  = vote_sum < 6'sd0;

  // Loop filter
  // A step toward the vote is one code plus the rate, clamped to one code. Every candidate
  // phase, rate and pin image is formed from registers alone, and the vote only selects one.
  // The selects are written as AND-OR because synthesis merges adders behind a plain mux and
  // would put the adder after the vote.
  logic [15:0] phase, phase_next;
  logic [15:0] step_early, step_late;
  logic [15:0] phase_rest, phase_early, phase_late;
  logic [15:0] freq_next, freq_up, freq_down;
  logic        freq_at_top, freq_at_bottom;
  logic        follow_vote, take_early, take_late, take_rest;
  logic        learn, learn_up, learn_down, learn_hold;

  assign freq_at_top    = $signed(freq) >= FREQ_TOP;
  assign freq_at_bottom = $signed(freq) <= -FREQ_TOP;
  assign step_early     = freq[15] ? ONE_CODE + freq : ONE_CODE;
  assign step_late      = freq[15] ? -ONE_CODE : freq - ONE_CODE;
  assign phase_early    = phase + step_early;
  assign phase_late     = phase + step_late;
  assign freq_up        = freq + KI_STEP;
  assign freq_down      = freq - KI_STEP;

  always_comb
    if (force_enable)        phase_rest = {force_code, 10'h200};
    else if (advance_enable) phase_rest = phase + freq;
    else                     phase_rest = phase;

  assign follow_vote = !force_enable && advance_enable && prop_enable;
  assign take_early  = follow_vote && vote_early;
  assign take_late   = follow_vote && vote_late;
  assign take_rest   = !take_early && !take_late;
  assign phase_next  = ({16{take_early}} & phase_early) | ({16{take_late}} & phase_late) |
                       ({16{take_rest}} & phase_rest);

  assign learn      = int_enable && !force_enable;
  assign learn_up   = learn && vote_early && !freq_at_top;
  assign learn_down = learn && vote_late && !freq_at_bottom;
  assign learn_hold = !learn_up && !learn_down;
  assign freq_next  = ({16{learn_up}} & freq_up) | ({16{learn_down}} & freq_down) |
                      ({16{learn_hold}} & freq);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      phase     <= '0;
      freq      <= '0;
    end else begin
      last_data <= data_word[15];
      last_edge <= edge_word[15];
      phase     <= phase_next;
      freq      <= freq_next;
    end

  // Interpolator pins
  // Quadrants 0 and 2 fill the units from unit 0 up, quadrants 1 and 3 empty them in the
  // same order. The edge interpolator runs one quadrant (16 codes) ahead.
  function automatic logic [35:0] pin_image(input logic [5:0] c);
    logic [5:0] e;
    e = c + 6'd16;
    pin_image = {~(16'hffff << c[3:0]) ^ {16{c[4]}}, c[5], c[5] ^ c[4],
                 ~(16'hffff << e[3:0]) ^ {16{e[4]}}, e[5], e[5] ^ e[4]};
  endfunction

  logic [35:0] pins_rest, pins_early, pins_late, pins_next;

  assign pins_rest  = pin_image(phase_rest[15:10]);
  assign pins_early = pin_image(phase_early[15:10]);
  assign pins_late  = pin_image(phase_late[15:10]);
  assign pins_next  = ({36{take_early}} & pins_early) | ({36{take_late}} & pins_late) |
                      ({36{take_rest}} & pins_rest);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code         <= '0;
      pi_data_sel  <= '0;
      pi_edge_sel  <= 16'hffff;
      pi_data_sign <= 2'b00;
      pi_edge_sign <= 2'b01;
    end else begin
      code <= phase_next[15:10];
      {pi_data_sel, pi_data_sign, pi_edge_sel, pi_edge_sign} <= pins_next;
    end

endmodule
