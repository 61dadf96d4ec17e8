// Bring-up sequencer and offset calibration on live data
//
// We first bracket the signal with the DAC codes where the data slicers read all ones and all
// zeros, set the DAC halfway and let the CDR lock there. Each slicer's 25 % and 75 % ones-density
// crossings are then found by bisection on 64-word counts, with the CDR held during each count
// and relocked at the middle code between counts, and interpolated to 1/16 of a code. A third
// pass with the trims pushed apart measures what a trim step is worth in DAC codes, and the DAC
// and trims are set from the crossings. Every step has a time-out in word clocks.
module quelor_calib #(
  parameter bit QUARTER_RATE  = 1'b0,
  parameter int SLICERS       = QUARTER_RATE ? 4 : 2,
  parameter int START_WORDS   = 16,
  parameter int SETTLE_WORDS  = 4,
  parameter int BRACKET_WORDS = 4,
  parameter int COUNT_WORDS   = 64,
  parameter int RELOCK_WORDS  = 12,
  parameter int LOCK_SETTLE   = 32,
  parameter int LOCK_WINDOW   = 64,
  parameter int LOCK_SPREAD   = 16,
  parameter int LOCK_ACTIVE   = 32,
  parameter int TRIM_SHIFT    = 24,
  parameter int WORTH_MIN     = 4,
  parameter int SPAN_MIN      = 4,
  parameter int EYE_MIN       = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [15:0] data_word,
  input  logic        vote_early,
  input  logic        vote_late,
  output logic [7:0]  dac,
  output logic [5:0]  trim [SLICERS],
  output logic        prop_enable,
  output logic        int_enable,
  output logic        advance_enable,
  output logic        locked,
  output logic        timeout,
  output logic [3:0]  state,
  output logic [7:0]  bracket_low,
  output logic [7:0]  bracket_high,
  output logic [15:0] worth,
  output logic [15:0] centre [SLICERS]
);

  localparam logic [3:0] S_START    = 4'd0;
  localparam logic [3:0] S_TOP      = 4'd1;
  localparam logic [3:0] S_BOTTOM   = 4'd2;
  localparam logic [3:0] S_HIGH     = 4'd3;
  localparam logic [3:0] S_LOW      = 4'd4;
  localparam logic [3:0] S_LOCK     = 4'd5;
  localparam logic [3:0] S_MID      = 4'd6;
  localparam logic [3:0] S_SETUP    = 4'd7;
  localparam logic [3:0] S_SEARCH   = 4'd8;
  localparam logic [3:0] S_FRACTION = 4'd9;
  localparam logic [3:0] S_COMPUTE  = 4'd10;
  localparam logic [3:0] S_TRIM     = 4'd11;
  localparam logic [3:0] S_FINAL    = 4'd12;
  localparam logic [3:0] S_LOCKED   = 4'd13;
  localparam logic [3:0] S_FAIL     = 4'd14;
  localparam logic [3:0] S_CHECK    = 4'd15;

  localparam logic [2:0] P_IDLE   = 3'd0;
  localparam logic [2:0] P_SETTLE = 3'd1;
  localparam logic [2:0] P_COUNT  = 3'd2;
  localparam logic [2:0] P_RETURN = 3'd3;
  localparam logic [2:0] P_RELOCK = 3'd4;

  // Four slicers take twice the bisection probes and four trim divisions, so the quarter-rate
  // build allows each pass 2048 words and the compute steps 128.
  localparam int STEP_BITS = QUARTER_RATE ? 12 : 11;
  localparam logic [STEP_BITS-1:0] LIMIT_BRACKET = STEP_BITS'(256);
  localparam logic [STEP_BITS-1:0] LIMIT_LOCK    = STEP_BITS'(1024);
  localparam logic [STEP_BITS-1:0] LIMIT_PASS    = STEP_BITS'(QUARTER_RATE ? 2048 : 1024);
  localparam logic [STEP_BITS-1:0] LIMIT_COMPUTE = STEP_BITS'(QUARTER_RATE ? 128 : 64);

  localparam int SLICE_BITS = 16 / SLICERS;
  localparam int INDEX_BITS = $clog2(SLICERS);
  localparam logic [INDEX_BITS-1:0] LAST = INDEX_BITS'(SLICERS - 1);
  localparam logic [9:0] FULL_COUNT = 10'(SLICE_BITS * COUNT_WORDS);
  localparam logic [5:0] TRIM_MID   = 6'd32;

  // Word figures
  logic       word_all_ones, word_all_zeros;
  logic [3:0] word_ones [SLICERS];

  assign word_all_ones  = &data_word;
  assign word_all_zeros = ~|data_word;

  // At 2 Gb/s D0 holds the odd bits of a word and D1 the even bits. In the quarter-rate build
  // bit j comes from slicer (j + 2) mod 4, so bit 0 is D2's.
  always_comb
    for (int k = 0; k < SLICERS; k++) begin
      word_ones[k] = 4'd0;
      for (int j = 0; j < 16; j++)
        if ((j + SLICERS / 2) % SLICERS == k) word_ones[k] = word_ones[k] + {3'd0, data_word[j]};
    end

  // Registers
  logic [STEP_BITS-1:0]  step_words;
  logic                  issued;
  logic [2:0]            probe_phase;
  logic [6:0]            probe_words;
  logic                  probe_density;
  logic [7:0]            probe_code;
  logic                  probe_all_ones, probe_all_zeros;
  logic [9:0]            probe_ones [SLICERS];
  logic                  probe_done;
  logic [7:0]            dac_home;
  logic [7:0]            search_lo, search_hi;
  logic [9:0]            mid_ones [SLICERS];
  logic [7:0]            lo [SLICERS];
  logic [7:0]            hi [SLICERS];
  logic [9:0]            lo_ones [SLICERS];
  logic [9:0]            hi_ones [SLICERS];
  logic [1:0]            pass;
  logic [INDEX_BITS-1:0] slicer;
  logic                  divide_started;
  logic [12:0]           cross25 [SLICERS];
  logic [12:0]           cross75 [SLICERS];
  logic [12:0]           shifted [SLICERS];
  logic [7:0]            dac_final, dac_centre;
  logic                  eye_ok;
  logic [11:0]           diff [SLICERS];
  logic [5:0]            lock_count;
  logic [7:0]            lock_sum;
  logic [6:0]            lock_active;

  // Step time-outs
  logic [STEP_BITS-1:0] step_limit;
  logic                 expired;

  always_comb
    case (state)
      S_TOP, S_BOTTOM, S_HIGH, S_LOW:         step_limit = LIMIT_BRACKET;
      S_LOCK, S_FINAL:                        step_limit = LIMIT_LOCK;
      S_MID, S_SETUP, S_SEARCH, S_FRACTION:   step_limit = LIMIT_PASS;
      S_COMPUTE, S_CHECK, S_TRIM:             step_limit = LIMIT_COMPUTE;
      default:                                step_limit = '0;
    endcase

  // The quarter-rate build compares the count with the limit a word ahead, so the compare is not
  // in front of every register of the sequencer. A step whose count has just restarted is not
  // expired.
  if (QUARTER_RATE) begin : g_expiry_ahead
    logic expiring;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) expiring <= 1'b0;
      else        expiring <= step_limit != '0 && step_words + 1'b1 >= step_limit;

    assign expired = expiring && step_words != '0;
  end else begin : g_expiry_now
    assign expired = step_limit != '0 && step_words >= step_limit;
  end

  // Loop control
  logic bracketing, counting;

  assign bracketing     = state == S_START || state == S_TOP || state == S_BOTTOM ||
                          state == S_HIGH || state == S_LOW;
  assign counting       = probe_phase == P_SETTLE || probe_phase == P_COUNT ||
                          probe_phase == P_RETURN;

  // The quarter-rate build hands the CDR its enables from registers, a word after the state
  // that sets them, because the state decode in front of the CDR's selects does not fit one
  // 200 MHz word clock. The probe settles for four words before it counts, so the late hold
  // does not reach a count.
  if (QUARTER_RATE) begin : g_held_enables
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        advance_enable <= 1'b0;
        prop_enable    <= 1'b0;
        int_enable     <= 1'b0;
      end else begin
        advance_enable <= !bracketing;
        prop_enable    <= !bracketing && !counting;
        int_enable     <= !bracketing && !counting;
      end
  end else begin : g_direct_enables
    assign advance_enable = !bracketing;
    assign prop_enable    = !bracketing && !counting;
    assign int_enable     = !bracketing && !counting;
  end

  // Probe requests
  function automatic logic [7:0] halfway(input logic [7:0] low, input logic [7:0] high);
    halfway = 8'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  logic [9:0]            target;
  logic [7:0]            width [SLICERS];
  logic [7:0]            middle [SLICERS];
  logic [7:0]            search_width;
  logic [7:0]            search_mid, widest_mid, slicer_mid, span_mid;
  logic                  any_open, search_open, search_ready;
  logic [INDEX_BITS-1:0] widest;
  logic                  probe_free, launch, launch_density;
  logic [7:0]            launch_code;

  assign target       = pass == 2'd1 ? FULL_COUNT - FULL_COUNT / 4 : FULL_COUNT / 4;
  assign search_width = search_hi - search_lo;
  assign search_mid   = halfway(search_lo, search_hi);
  assign span_mid     = halfway(search_lo, bracket_high);
  assign probe_free   = !issued && !probe_done && probe_phase == P_IDLE;

  always_comb begin
    any_open = 1'b0;
    for (int k = 0; k < SLICERS; k++) begin
      width[k]  = hi[k] - lo[k];
      middle[k] = halfway(lo[k], hi[k]);
      if (width[k] > 8'd1) any_open = 1'b1;
    end
  end

  // The widest bracket is picked in pairs, the lower slicer on a tie
  logic [7:0] compared [SLICERS];

  if (SLICERS == 2) begin : g_widest_of_two
    assign widest = compared[1] > compared[0];
  end else begin : g_widest_of_four
    logic first_pair, second_pair;

    assign first_pair  = compared[1] > compared[0];
    assign second_pair = compared[3] > compared[2];
    assign widest      = compared[{1'b1, second_pair}] > compared[{1'b0, first_pair}] ? {1'b1, second_pair}
                                                                                    : {1'b0, first_pair};
  end

  assign widest_mid = middle[widest];

  // The quarter-rate build compares registered widths, registers the next probe code and whether
  // any bracket is open, and waits two words after the brackets change, because the choice among
  // four brackets does not fit one 200 MHz word clock in front of the DAC.
  if (QUARTER_RATE) begin : g_held_search
    logic       held_open, changed, held_fresh;
    logic [7:0] held_mid;
    logic [7:0] held_width [SLICERS];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        held_open  <= 1'b0;
        changed    <= 1'b1;
        held_fresh <= 1'b0;
        held_mid   <= '0;
        for (int k = 0; k < SLICERS; k++) held_width[k] <= '0;
      end else begin
        held_open  <= any_open;
        changed    <= state == S_SETUP || (state == S_SEARCH && probe_done);
        held_fresh <= !changed && !(state == S_SETUP || (state == S_SEARCH && probe_done));
        held_mid   <= widest_mid;
        for (int k = 0; k < SLICERS; k++) held_width[k] <= width[k];
      end

    for (genvar k = 0; k < SLICERS; k++) begin : g_compared
      assign compared[k] = held_width[k];
    end

    assign search_open  = held_open;
    assign search_ready = held_fresh;
    assign slicer_mid   = held_mid;
  end else begin : g_direct_search
    for (genvar k = 0; k < SLICERS; k++) begin : g_compared
      assign compared[k] = width[k];
    end

    assign search_open  = any_open;
    assign search_ready = 1'b1;
    assign slicer_mid   = widest_mid;
  end

  always_comb begin
    launch         = 1'b0;
    launch_density = 1'b0;
    launch_code    = 8'd0;
    case (state)
      S_TOP: begin
        launch      = probe_free;
        launch_code = 8'd255;
      end
      S_BOTTOM: begin
        launch      = probe_free;
        launch_code = 8'd0;
      end
      S_HIGH, S_LOW: begin
        launch      = probe_free && search_width > 8'd1;
        launch_code = search_mid;
      end
      S_MID: begin
        launch         = probe_free;
        launch_density = 1'b1;
        launch_code    = dac_home;
      end
      S_SEARCH: begin
        launch         = probe_free && search_ready && search_open;
        launch_density = 1'b1;
        launch_code    = slicer_mid;
      end
      default: ;
    endcase
  end

  // Lock detector
  // Locked means the vote has settled to dither: over a window of words the early and late
  // majorities nearly cancel, and enough words carry transitions to vote at all.
  logic [7:0] lock_sum_next, lock_spread;
  logic [6:0] lock_active_next;
  logic       lock_window_end, lock_good;

  logic counted_early, counted_late;

  // The quarter-rate build counts each vote a word after the CDR takes it, because the vote and
  // the window's sum together do not fit one 200 MHz word clock.
  if (QUARTER_RATE) begin : g_held_votes
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        counted_early <= 1'b0;
        counted_late  <= 1'b0;
      end else begin
        counted_early <= vote_early;
        counted_late  <= vote_late;
      end
  end else begin : g_direct_votes
    assign counted_early = vote_early;
    assign counted_late  = vote_late;
  end

  assign lock_sum_next    = lock_sum + (counted_early ? 8'd1 : counted_late ? 8'hff : 8'd0);
  assign lock_active_next = lock_active + {6'd0, counted_early | counted_late};
  assign lock_spread      = lock_sum_next[7] ? -lock_sum_next : lock_sum_next;
  assign lock_window_end  = lock_count == 6'(LOCK_WINDOW - 1);
  assign lock_good        = lock_spread <= 8'(LOCK_SPREAD) && lock_active_next >= 7'(LOCK_ACTIVE);

  // Crossing and trim arithmetic
  logic        divide_start, divide_done;
  logic [15:0] divide_dividend, divide_divisor, quotient;
  logic [9:0]  slicer_lo_ones, slicer_hi_ones;
  logic [7:0]  slicer_lo;
  logic [12:0] crossing;
  logic [8:0]  dac_rounded;
  logic [15:0] delta, worth_size;
  logic        eye_open, sums_ready;
  logic [11:0] diff_trim, diff_size;
  logic [15:0] scaled_diff;
  logic        trim_negative;
  logic [5:0]  trim_code;

  // Figures of the slicer in hand
  // The quarter-rate build registers them and starts each division a word later, because the
  // four-way selection fans out to every bit of the divider's inputs and of the crossings.
  logic selection_ready;

  if (QUARTER_RATE) begin : g_held_selection
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        slicer_lo_ones  <= '0;
        slicer_hi_ones  <= '0;
        slicer_lo       <= '0;
        diff_trim       <= '0;
        selection_ready <= 1'b0;
      end else begin
        slicer_lo_ones  <= lo_ones[slicer];
        slicer_hi_ones  <= hi_ones[slicer];
        slicer_lo       <= lo[slicer];
        diff_trim       <= diff[slicer];
        selection_ready <= (state == S_FRACTION || state == S_TRIM) && !divide_started;
      end
  end else begin : g_direct_selection
    assign slicer_lo_ones  = lo_ones[slicer];
    assign slicer_hi_ones  = hi_ones[slicer];
    assign slicer_lo       = lo[slicer];
    assign diff_trim       = diff[slicer];
    assign selection_ready = 1'b1;
  end

  assign crossing = {1'b0, slicer_lo, 4'd0} + {8'd0, quotient[4:0]};
  assign worth_size     = worth[15] ? -worth : worth;

  // Sums of the crossings
  // The quarter-rate build takes three compute words: each slicer's midpoint sum and shift,
  // then the sums over D0 with D1 and D2 with D3, then the totals, because four slicers' sums
  // do not fit one 200 MHz word clock. The trim worth is then half the summed shift, so that it
  // stays the worth of 48 trim steps.
  logic [13:0] mid_sum [SLICERS];

  if (QUARTER_RATE) begin : g_staged_sums
    logic [1:0]  compute_step;
    logic [13:0] held_mid [SLICERS];
    logic [15:0] held_shift [SLICERS];
    logic [15:0] held_centre [2];
    logic [15:0] held_delta [2];
    logic [15:0] centre_sum;
    // the halving drops the last bit of the summed shift
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] delta_sum;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        compute_step <= '0;
        for (int k = 0; k < SLICERS; k++) begin
          held_mid[k]   <= '0;
          held_shift[k] <= '0;
        end
        for (int h = 0; h < 2; h++) begin
          held_centre[h] <= '0;
          held_delta[h]  <= '0;
        end
      end else begin
        compute_step <= state == S_COMPUTE && compute_step != 2'd2 ? compute_step + 2'd1 : 2'd0;
        if (state == S_COMPUTE && compute_step == 2'd0)
          for (int k = 0; k < SLICERS; k++) begin
            held_mid[k]   <= {1'b0, cross25[k]} + {1'b0, cross75[k]};
            held_shift[k] <= {3'd0, shifted[k]} - {3'd0, cross25[k]};
          end
        if (state == S_COMPUTE && compute_step == 2'd1)
          for (int h = 0; h < 2; h++) begin
            held_centre[h] <= {2'd0, held_mid[2*h]} + {2'd0, held_mid[2*h + 1]};
            held_delta[h]  <= held_shift[2*h] - held_shift[2*h + 1];
          end
      end

    assign sums_ready  = compute_step == 2'd2;
    assign centre_sum  = held_centre[0] + held_centre[1];
    assign delta_sum   = held_delta[0] + held_delta[1];
    assign dac_rounded = 9'((centre_sum + 16'd64) >> 7);
    assign delta       = {delta_sum[15], delta_sum[15:1]};

    for (genvar k = 0; k < SLICERS; k++) begin : g_mid
      assign mid_sum[k] = held_mid[k];
    end
  end else begin : g_direct_sums
    logic [14:0] centre_sum;

    assign sums_ready  = 1'b1;
    assign centre_sum  = {2'd0, cross25[0]} + {2'd0, cross75[0]} + {2'd0, cross25[1]} + {2'd0, cross75[1]};
    assign dac_rounded = 9'((centre_sum + 15'd32) >> 6);
    assign delta       = {3'd0, shifted[0]} - {3'd0, cross25[0]} - {3'd0, shifted[1]} + {3'd0, cross25[1]};

    for (genvar k = 0; k < SLICERS; k++) begin : g_mid
      assign mid_sum[k] = {1'b0, cross25[k]} + {1'b0, cross75[k]};
    end
  end

  // Noise alone also brackets and balances, but its 25 % and 75 % crossings lie within a code
  // or so of each other, so a real eye is told apart by the distance between them.
  always_comb begin
    eye_open = 1'b1;
    for (int k = 0; k < SLICERS; k++)
      if (!(cross25[k] > cross75[k]) || 13'(cross25[k] - cross75[k]) < 13'(EYE_MIN)) eye_open = 1'b0;
  end

  function automatic logic [11:0] clamp_diff(input logic [15:0] value);
    if (!value[15] && value > 16'd2047)         clamp_diff = 12'd2047;
    else if (value[15] && value < 16'hf801)     clamp_diff = 12'h801;
    else                                         clamp_diff = value[11:0];
  endfunction

  assign diff_size     = diff_trim[11] ? -diff_trim : diff_trim;
  assign scaled_diff   = 16'(TRIM_SHIFT) * {4'd0, diff_size};
  assign trim_negative = diff_trim[11] ^ worth[15];

  assign trim_code = trim_negative ? (quotient > 16'd32 ? 6'd0  : 6'(7'd32 - quotient[6:0]))
                                   : (quotient > 16'd31 ? 6'd63 : 6'(7'd32 + quotient[6:0]));

  assign divide_start    = (state == S_FRACTION || state == S_TRIM) && !divide_started && selection_ready;
  assign divide_dividend = state == S_TRIM ? scaled_diff + {1'b0, worth_size[15:1]}
                                           : {2'd0, slicer_lo_ones - target, 4'd0};
  assign divide_divisor  = state == S_TRIM ? worth_size : {6'd0, slicer_lo_ones - slicer_hi_ones};

  quelor_divide u_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (divide_dividend),
    .divisor  (divide_divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  always_comb
    for (int k = 0; k < SLICERS; k++) centre[k] = {3'd0, 13'((cross25[k] + cross75[k]) >> 1)};

  // Sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= S_START;
      step_words      <= '0;
      issued          <= 1'b0;
      probe_phase     <= P_IDLE;
      probe_words     <= '0;
      probe_density   <= 1'b0;
      probe_code      <= '0;
      probe_all_ones  <= 1'b0;
      probe_all_zeros <= 1'b0;
      probe_done      <= 1'b0;
      dac             <= 8'd128;
      dac_home        <= 8'd128;
      search_lo       <= '0;
      search_hi       <= '0;
      bracket_low     <= '0;
      bracket_high    <= '0;
      pass            <= '0;
      slicer          <= '0;
      divide_started  <= 1'b0;
      dac_final       <= '0;
      dac_centre      <= '0;
      eye_ok          <= 1'b0;
      worth           <= '0;
      lock_count      <= '0;
      lock_sum        <= '0;
      lock_active     <= '0;
      locked          <= 1'b0;
      timeout         <= 1'b0;
      for (int k = 0; k < SLICERS; k++) begin
        trim[k]       <= TRIM_MID;
        probe_ones[k] <= '0;
        mid_ones[k]   <= '0;
        lo[k]         <= '0;
        hi[k]         <= '0;
        lo_ones[k]    <= '0;
        hi_ones[k]    <= '0;
        cross25[k]    <= '0;
        cross75[k]    <= '0;
        shifted[k]    <= '0;
        diff[k]       <= '0;
      end
    end else begin
      probe_done <= 1'b0;
      if (step_words != '1) step_words <= step_words + 1'b1;

      // Probe: settle, count, then for a density count return to the middle code and relock
      case (probe_phase)
        P_SETTLE:
          if (probe_words == 7'(SETTLE_WORDS - 1)) begin
            probe_phase     <= P_COUNT;
            probe_words     <= '0;
            probe_all_ones  <= 1'b1;
            probe_all_zeros <= 1'b1;
            for (int k = 0; k < SLICERS; k++) probe_ones[k] <= '0;
          end else begin
            probe_words <= probe_words + 7'd1;
          end
        P_COUNT: begin
          probe_all_ones  <= probe_all_ones & word_all_ones;
          probe_all_zeros <= probe_all_zeros & word_all_zeros;
          for (int k = 0; k < SLICERS; k++) probe_ones[k] <= probe_ones[k] + {6'd0, word_ones[k]};
          if (probe_words == 7'(probe_density ? COUNT_WORDS - 1 : BRACKET_WORDS - 1)) begin
            probe_words <= '0;
            if (probe_density) begin
              probe_phase <= P_RETURN;
              dac         <= dac_home;
            end else begin
              probe_phase <= P_IDLE;
              probe_done  <= 1'b1;
            end
          end else begin
            probe_words <= probe_words + 7'd1;
          end
        end
        P_RETURN:
          if (probe_words == 7'(SETTLE_WORDS - 1)) begin
            probe_phase <= P_RELOCK;
            probe_words <= '0;
          end else begin
            probe_words <= probe_words + 7'd1;
          end
        P_RELOCK:
          if (probe_words == 7'(RELOCK_WORDS - 1)) begin
            probe_phase <= P_IDLE;
            probe_done  <= 1'b1;
          end else begin
            probe_words <= probe_words + 7'd1;
          end
        default: ;
      endcase

      if (restart) begin
        state          <= S_START;
        step_words     <= '0;
        issued         <= 1'b0;
        probe_phase    <= P_IDLE;
        divide_started <= 1'b0;
        dac            <= 8'd128;
        dac_home       <= 8'd128;
        for (int k = 0; k < SLICERS; k++) trim[k] <= TRIM_MID;
        locked         <= 1'b0;
        timeout        <= 1'b0;
      end else if (expired) begin
        state       <= S_FAIL;
        probe_phase <= P_IDLE;
        dac         <= dac_home;
        timeout     <= 1'b1;
      end else begin
        case (state)
          S_START:
            if (step_words == STEP_BITS'(START_WORDS - 1)) begin
              state      <= S_TOP;
              step_words <= '0;
            end

          // Bracket: all zeros at the top code and all ones at the bottom, else out of range
          S_TOP:
            if (probe_done) begin
              issued <= 1'b0;
              if (probe_all_zeros) begin
                state      <= S_BOTTOM;
                step_words <= '0;
              end else begin
                state   <= S_FAIL;
                timeout <= 1'b1;
              end
            end

          S_BOTTOM:
            if (probe_done) begin
              issued <= 1'b0;
              if (probe_all_ones) begin
                state      <= S_HIGH;
                step_words <= '0;
                search_lo  <= 8'd0;
                search_hi  <= 8'd255;
              end else begin
                state   <= S_FAIL;
                timeout <= 1'b1;
              end
            end

          // Lowest code that reads all zeros
          S_HIGH:
            if (probe_done) begin
              issued <= 1'b0;
              if (probe_all_zeros) search_hi <= probe_code;
              else                 search_lo <= probe_code;
            end else if (!issued && search_width <= 8'd1) begin
              bracket_high <= search_hi;
              search_lo    <= 8'd0;
              state        <= S_LOW;
              step_words   <= '0;
            end

          // Highest code that reads all ones
          S_LOW:
            if (probe_done) begin
              issued <= 1'b0;
              if (probe_all_ones) search_lo <= probe_code;
              else                search_hi <= probe_code;
            end else if (!issued && search_width <= 8'd1) begin
              bracket_low <= search_lo;
              step_words  <= '0;
              if (bracket_high - search_lo < 8'(SPAN_MIN)) begin
                state   <= S_FAIL;
                timeout <= 1'b1;
              end else begin
                state    <= S_LOCK;
                dac      <= span_mid;
                dac_home <= span_mid;
              end
            end

          // Lock at the middle code, then again at the final codes
          S_LOCK, S_FINAL:
            if (step_words >= STEP_BITS'(LOCK_SETTLE)) begin
              lock_count  <= lock_count + 6'd1;
              lock_sum    <= lock_sum_next;
              lock_active <= lock_active_next;
              if (lock_window_end) begin
                lock_count  <= '0;
                lock_sum    <= '0;
                lock_active <= '0;
                if (lock_good) begin
                  step_words <= '0;
                  if (state == S_LOCK) begin
                    state <= S_MID;
                    pass  <= 2'd0;
                  end else begin
                    state  <= S_LOCKED;
                    locked <= 1'b1;
                  end
                end
              end
            end else begin
              lock_count  <= '0;
              lock_sum    <= '0;
              lock_active <= '0;
            end

          // Density at the middle code
          S_MID:
            if (probe_done) begin
              issued <= 1'b0;
              state  <= S_SETUP;
              for (int k = 0; k < SLICERS; k++) mid_ones[k] <= probe_ones[k];
            end

          // Each slicer's bracket: the middle code and whichever end lies across the target
          S_SETUP: begin
            for (int k = 0; k < SLICERS; k++)
              if (mid_ones[k] > target) begin
                lo[k] <= dac_home;     lo_ones[k] <= mid_ones[k];
                hi[k] <= bracket_high; hi_ones[k] <= 10'd0;
              end else begin
                lo[k] <= bracket_low;  lo_ones[k] <= FULL_COUNT;
                hi[k] <= dac_home;     hi_ones[k] <= mid_ones[k];
              end
            state <= S_SEARCH;
          end

          // Bisection on every slicer, each probe narrowing every bracket it falls inside
          S_SEARCH:
            if (probe_done) begin
              issued <= 1'b0;
              for (int k = 0; k < SLICERS; k++)
                if (probe_code > lo[k] && probe_code < hi[k]) begin
                  if (probe_ones[k] > target) begin lo[k] <= probe_code; lo_ones[k] <= probe_ones[k]; end
                  else                        begin hi[k] <= probe_code; hi_ones[k] <= probe_ones[k]; end
                end
            end else if (!issued && search_ready && !search_open) begin
              state          <= S_FRACTION;
              slicer         <= '0;
              divide_started <= 1'b0;
            end

          // Crossing to 1/16 of a code between the last two counts
          S_FRACTION:
            if (!divide_started) begin
              divide_started <= selection_ready;
            end else if (divide_done) begin
              divide_started <= 1'b0;
              slicer         <= slicer + 1'b1;
              case (pass)
                2'd0:    cross25[slicer] <= crossing;
                2'd1:    cross75[slicer] <= crossing;
                default: shifted[slicer] <= crossing;
              endcase
              if (slicer == LAST) begin
                step_words <= '0;
                case (pass)
                  2'd0: begin
                    pass  <= 2'd1;
                    state <= S_SETUP;
                  end
                  2'd1: begin
                    pass  <= 2'd2;
                    state <= S_MID;
                    for (int k = 0; k < SLICERS; k++)
                      trim[k] <= k % 2 == 0 ? TRIM_MID + 6'(TRIM_SHIFT) : TRIM_MID - 6'(TRIM_SHIFT);
                  end
                  default: begin
                    state <= S_COMPUTE;
                    for (int k = 0; k < SLICERS; k++) trim[k] <= TRIM_MID;
                  end
                endcase
              end
            end

          // DAC from the mean centre, and the trim worth from the shifted pass
          // The checks and the distances take a word clock of their own, because the sums
          // behind them do not fit one word clock at the slow corner.
          S_COMPUTE:
            if (sums_ready) begin
              dac_final  <= dac_rounded[8] ? 8'd255 : dac_rounded[7:0];
              dac_centre <= dac_rounded[7:0];
              worth      <= delta;
              eye_ok     <= eye_open;
              state      <= S_CHECK;
            end

          S_CHECK: begin
            for (int k = 0; k < SLICERS; k++)
              diff[k] <= clamp_diff({3'd0, dac_centre, 5'd0} - {2'd0, mid_sum[k]});
            if (!eye_ok || worth_size < 16'(WORTH_MIN)) begin
              state   <= S_FAIL;
              timeout <= 1'b1;
            end else begin
              state          <= S_TRIM;
              slicer         <= '0;
              divide_started <= 1'b0;
            end
          end

          // Each trim takes its own slicer's distance from the DAC code that is set
          S_TRIM:
            if (!divide_started) begin
              divide_started <= selection_ready;
            end else if (divide_done) begin
              divide_started <= 1'b0;
              slicer         <= slicer + 1'b1;
              trim[slicer]   <= trim_code;
              if (slicer == LAST) begin
                dac        <= dac_final;
                dac_home   <= dac_final;
                state      <= S_FINAL;
                step_words <= '0;
              end
            end

          default: ;
        endcase

        if (launch) begin
          issued        <= 1'b1;
          probe_phase   <= P_SETTLE;
          probe_words   <= '0;
          probe_density <= launch_density;
          probe_code    <= launch_code;
          dac           <= launch_code;
        end
      end
    end

endmodule
