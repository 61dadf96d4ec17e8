// Bang-bang CDR with a second-order loop filter
//
// Every word the 16 data and 16 edge samples vote early or late, and the majority moves the
// phase. The phase is kept in 1/1024 of a code: the proportional path adds one code toward the
// vote and the integral path adds its learnt rate every word, and we clamp the sum to one code
// so the interpolator moves by one unit cell at most. The new code goes straight into the
// select and sign registers, one word clock after the word register. At 2 Gb/s the vote is
// summed here from the word, and in the quarter-rate build the deserialiser hands over the
// early and late counts of its two groups.
module quelor_cdr #(
  parameter bit QUARTER_RATE = 1'b0,
  parameter int KI           = 8,
  parameter int FREQ_LIMIT   = 768,
  parameter int CODE_BITS    = QUARTER_RATE ? 7 : 6,
  parameter int UNITS        = 2 ** (CODE_BITS - 2)
) (
  input  logic                 clk,
  input  logic                 rst_n,
  // The 2 Gb/s build reads the words and the quarter-rate build the group votes
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]          data_word,
  input  logic [15:0]          edge_word,
  input  logic [15:0]          group_votes,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                 prop_enable,
  input  logic                 int_enable,
  input  logic                 advance_enable,
  input  logic                 force_enable,
  input  logic [CODE_BITS-1:0] force_code,
  output logic                 vote_early,
  output logic                 vote_late,
  output logic [CODE_BITS-1:0] code,
  output logic [15:0]          freq,
  output logic [UNITS-1:0]     pi_data_sel,
  output logic [UNITS-1:0]     pi_edge_sel,
  output logic [1:0]           pi_data_sign,
  output logic [1:0]           pi_edge_sign
);

  localparam int PHASE_BITS = CODE_BITS + 10;
  localparam logic [PHASE_BITS-1:0] ONE_CODE = PHASE_BITS'(1024);
  localparam logic [15:0] KI_STEP  = 16'(KI);
  localparam logic signed [15:0] FREQ_TOP = 16'(FREQ_LIMIT);

  logic signed [5:0] vote_sum;

  if (!QUARTER_RATE) begin : g_word_vote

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

    always_comb begin
      for (int i = 0; i < 8; i++)
        pair_sum[i] = 3'(signed'({1'b0, early[2*i]}) - signed'({1'b0, late[2*i]})) +
                      3'(signed'({1'b0, early[2*i + 1]}) - signed'({1'b0, late[2*i + 1]}));
      for (int i = 0; i < 4; i++) quad_sum[i] = 4'(pair_sum[2*i]) + 4'(pair_sum[2*i + 1]);
      for (int i = 0; i < 2; i++) half_sum[i] = 5'(quad_sum[2*i]) + 5'(quad_sum[2*i + 1]);
      vote_sum = 6'(half_sum[0]) + 6'(half_sum[1]);
    end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        last_data <= 1'b0;
        last_edge <= 1'b0;
      end else begin
        last_data <= data_word[15];
        last_edge <= edge_word[15];
      end

  end else begin : g_group_vote

    // early and late counts of the older group, then the newer
    logic [4:0] early_total, late_total;

    assign early_total = 5'(group_votes[3:0]) + 5'(group_votes[11:8]);
    assign late_total  = 5'(group_votes[7:4]) + 5'(group_votes[15:12]);
    assign vote_sum    = 6'(early_total) - 6'(late_total);

  end

  assign vote_early = vote_sum > 6'sd0;
  assign vote_late  = vote_sum < 6'sd0;

  // Loop filter
  // A step toward the vote is one code plus the rate, clamped to one code. Every candidate
  // phase, rate and pin image is formed from registers alone, and the vote only selects one.
  // The selects are written as AND-OR because synthesis merges adders behind a plain mux and
  // would put the adder after the vote.
  logic [PHASE_BITS-1:0] phase, phase_next;
  // the quarter-rate build adds only the low eleven bits of each step
  /* verilator lint_off UNUSEDSIGNAL */
  logic [PHASE_BITS-1:0] step_early, step_late;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [PHASE_BITS-1:0] phase_rest, phase_early, phase_late, phase_advance;
  logic [15:0] freq_next, freq_up, freq_down;
  logic        freq_at_top, freq_at_bottom;
  logic        follow_vote, take_early, take_late, take_rest;
  logic        learn, learn_up, learn_down, learn_hold;

  assign freq_at_top    = $signed(freq) >= FREQ_TOP;
  assign freq_at_bottom = $signed(freq) <= -FREQ_TOP;
  assign freq_up        = freq + KI_STEP;
  assign freq_down      = freq - KI_STEP;

  always_comb
    if (force_enable)        phase_rest = {force_code, 10'h200};
    else if (advance_enable) phase_rest = phase_advance;
    else                     phase_rest = phase;

  assign follow_vote = !force_enable && advance_enable && prop_enable;
  assign take_early  = follow_vote && vote_early;
  assign take_late   = follow_vote && vote_late;
  assign take_rest   = !take_early && !take_late;
  assign phase_next  = ({PHASE_BITS{take_early}} & phase_early) | ({PHASE_BITS{take_late}} & phase_late) |
                       ({PHASE_BITS{take_rest}} & phase_rest);

  assign learn      = int_enable && !force_enable;
  assign learn_up   = learn && vote_early && !freq_at_top;
  assign learn_down = learn && vote_late && !freq_at_bottom;
  assign learn_hold = !learn_up && !learn_down;
  assign freq_next  = ({16{learn_up}} & freq_up) | ({16{learn_down}} & freq_down) |
                      ({16{learn_hold}} & freq);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      freq  <= '0;
    end else begin
      phase <= phase_next;
      freq  <= freq_next;
    end

  // Steps of the present rate
  // The quarter-rate build registers them beside the rate, from each candidate rate, so that the
  // phase candidates take one adder after the registers instead of two.
  function automatic logic [PHASE_BITS-1:0] early_step(input logic [15:0] rate);
    early_step = rate[15] ? ONE_CODE + PHASE_BITS'($signed(rate)) : ONE_CODE;
  endfunction

  function automatic logic [PHASE_BITS-1:0] late_step(input logic [15:0] rate);
    late_step = rate[15] ? -ONE_CODE : PHASE_BITS'($signed(rate)) - ONE_CODE;
  endfunction

  if (QUARTER_RATE) begin : g_held_steps
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        step_early <= ONE_CODE;
        step_late  <= -ONE_CODE;
      end else begin
        step_early <= ({PHASE_BITS{learn_up}} & early_step(freq_up)) | ({PHASE_BITS{learn_down}} & early_step(freq_down)) |
                      ({PHASE_BITS{learn_hold}} & early_step(freq));
        step_late  <= ({PHASE_BITS{learn_up}} & late_step(freq_up)) | ({PHASE_BITS{learn_down}} & late_step(freq_down)) |
                      ({PHASE_BITS{learn_hold}} & late_step(freq));
      end
  end else begin : g_direct_steps
    assign step_early = early_step(freq);
    assign step_late  = late_step(freq);
  end

  // Interpolator pins
  // Quadrants 0 and 2 fill the units from unit 0 up, quadrants 1 and 3 empty them in the
  // same order.
  localparam int PINS = UNITS + 2;

  function automatic logic [PINS-1:0] pin_image(input logic [CODE_BITS-1:0] c);
    pin_image = {~({UNITS{1'b1}} << c[CODE_BITS-3:0]) ^ {UNITS{c[CODE_BITS-2]}},
                 c[CODE_BITS-1], c[CODE_BITS-1] ^ c[CODE_BITS-2]};
  endfunction

  logic [PINS-1:0] data_pins;

  // The quarter-rate build adds only the fractions. A step or the rate moves the code by one at
  // most (the rate stays within 776/1024 of a code), so each candidate lands on the present
  // code or a neighbour, and the pin images of those three codes are formed from the code alone.
  if (QUARTER_RATE) begin : g_fraction_adds
    logic [CODE_BITS-1:0] code_now, code_up, code_down;
    logic [10:0]          early_sum;
    logic [11:0]          advance_sum;
    // bit 10 of the late sum always equals the borrow, which bit 11 already gives
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0]          late_sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [PINS-1:0]      image_now, image_up, image_down, image_early, image_late, image_rest;

    assign code_now    = phase[PHASE_BITS-1:10];
    assign code_up     = code_now + 1'b1;
    assign code_down   = code_now - 1'b1;
    assign early_sum   = {1'b0, phase[9:0]} + step_early[10:0];
    assign late_sum    = {2'b00, phase[9:0]} + {1'b0, step_late[10:0]};
    assign advance_sum = {2'b00, phase[9:0]} + 12'($signed(freq));

    assign phase_early   = {early_sum[10] ? code_up : code_now, early_sum[9:0]};
    assign phase_late    = {late_sum[11] ? code_now : code_down, late_sum[9:0]};
    assign phase_advance = {advance_sum[11] ? code_down : advance_sum[10] ? code_up : code_now, advance_sum[9:0]};

    assign image_now   = pin_image(code_now);
    assign image_up    = pin_image(code_up);
    assign image_down  = pin_image(code_down);
    assign image_early = early_sum[10] ? image_up : image_now;
    assign image_late  = late_sum[11] ? image_now : image_down;

    always_comb
      if (force_enable)        image_rest = pin_image(force_code);
      else if (advance_enable) image_rest = advance_sum[11] ? image_down : advance_sum[10] ? image_up : image_now;
      else                     image_rest = image_now;

    assign data_pins = ({PINS{take_early}} & image_early) | ({PINS{take_late}} & image_late) |
                       ({PINS{take_rest}} & image_rest);
  end else begin : g_full_adds
    logic [PHASE_BITS-1:0] freq_wide;

    assign freq_wide     = PHASE_BITS'($signed(freq));
    assign phase_early   = phase + step_early;
    assign phase_late    = phase + step_late;
    assign phase_advance = phase + freq_wide;
    assign data_pins     = ({PINS{take_early}} & pin_image(phase_early[PHASE_BITS-1:10])) |
                           ({PINS{take_late}} & pin_image(phase_late[PHASE_BITS-1:10])) |
                           ({PINS{take_rest}} & pin_image(phase_rest[PHASE_BITS-1:10]));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code                        <= '0;
      {pi_data_sel, pi_data_sign} <= '0;
    end else begin
      code                        <= phase_next[PHASE_BITS-1:10];
      {pi_data_sel, pi_data_sign} <= data_pins;
    end

  // The 2 Gb/s edge interpolator runs one quadrant ahead, while in the quarter-rate build all
  // four interpolators take the data pins.
  if (!QUARTER_RATE) begin : g_edge_pins

    localparam logic [CODE_BITS-1:0] QUADRANT = CODE_BITS'(UNITS);

    logic [PINS-1:0] edge_pins;

    assign edge_pins = ({PINS{take_early}} & pin_image(phase_early[PHASE_BITS-1:10] + QUADRANT)) |
                       ({PINS{take_late}} & pin_image(phase_late[PHASE_BITS-1:10] + QUADRANT)) |
                       ({PINS{take_rest}} & pin_image(phase_rest[PHASE_BITS-1:10] + QUADRANT));

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) {pi_edge_sel, pi_edge_sign} <= {{UNITS{1'b1}}, 2'b01};
      else        {pi_edge_sel, pi_edge_sign} <= edge_pins;

  end else begin : g_no_edge_pins

    assign {pi_edge_sel, pi_edge_sign} = '0;

  end

endmodule
