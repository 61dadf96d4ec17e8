// Bring-up sequencer and offset calibration on live data
//
// We first bracket the signal with the DAC codes where the data slicers read all ones and all
// zeros, set the DAC halfway and let the CDR lock there. Each slicer's 25 % and 75 % ones-density
// crossings are then found by bisection on 64-word counts, with the CDR held during each count
// and relocked at the middle code between counts, and interpolated to 1/16 of a code. A third
// pass with the trims pushed apart measures what a trim step is worth in DAC codes, and the DAC
// and trims are set from the crossings. Every step has a time-out in word clocks.
module quelor_calib #(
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
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic        prop_enable,
  output logic        int_enable,
  output logic        advance_enable,
  output logic        locked,
  output logic        timeout,
  output logic [3:0]  state,
  output logic [7:0]  bracket_low,
  output logic [7:0]  bracket_high,
  output logic [15:0] worth,
  output logic [15:0] centre0,
  output logic [15:0] centre1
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

  localparam logic [10:0] LIMIT_BRACKET = 11'd256;
  localparam logic [10:0] LIMIT_LOCK    = 11'd1024;
  localparam logic [10:0] LIMIT_PASS    = 11'd1024;
  localparam logic [10:0] LIMIT_COMPUTE = 11'd64;

  localparam logic [9:0] FULL_COUNT = 10'(8 * COUNT_WORDS);
  localparam logic [5:0] TRIM_MID   = 6'd32;

  // Word figures
  logic       word_all_ones, word_all_zeros;
  logic [3:0] word_ones0, word_ones1;

  assign word_all_ones  = &data_word;
  assign word_all_zeros = ~|data_word;

  // D0 holds the odd bits of a word and D1 the even bits
  always_comb begin
    word_ones0 = 4'd0;
    word_ones1 = 4'd0;
    for (int i = 0; i < 8; i++) begin
      word_ones0 = word_ones0 + {3'd0, data_word[2*i + 1]};
      word_ones1 = word_ones1 + {3'd0, data_word[2*i]};
    end
  end

  // Registers
  logic [10:0] step_words;
  logic        issued;
  logic [2:0]  probe_phase;
  logic [6:0]  probe_words;
  logic        probe_density;
  logic [7:0]  probe_code;
  logic        probe_all_ones, probe_all_zeros;
  logic [9:0]  probe_ones0, probe_ones1;
  logic        probe_done;
  logic [7:0]  dac_home;
  logic [7:0]  search_lo, search_hi;
  logic [9:0]  mid_ones0, mid_ones1;
  logic [7:0]  lo0, hi0, lo1, hi1;
  logic [9:0]  ones_lo0, ones_hi0, ones_lo1, ones_hi1;
  logic [1:0]  pass;
  logic        slicer;
  logic        divide_started;
  logic [12:0] cross25_0, cross25_1, cross75_0, cross75_1, shifted0, shifted1;
  logic [7:0]  dac_final, dac_centre;
  logic        eye_ok;
  logic [11:0] diff0, diff1;
  logic [5:0]  lock_count;
  logic [7:0]  lock_sum;
  logic [6:0]  lock_active;

  // Step time-outs
  logic [10:0] step_limit;

  always_comb
    case (state)
      S_TOP, S_BOTTOM, S_HIGH, S_LOW:         step_limit = LIMIT_BRACKET;
      S_LOCK, S_FINAL:                        step_limit = LIMIT_LOCK;
      S_MID, S_SETUP, S_SEARCH, S_FRACTION:   step_limit = LIMIT_PASS;
      S_COMPUTE, S_CHECK, S_TRIM:             step_limit = LIMIT_COMPUTE;
      default:                                step_limit = 11'd0;
    endcase

  // Loop control
  logic bracketing, counting;

  assign bracketing     = state == S_START || state == S_TOP || state == S_BOTTOM ||
                          state == S_HIGH || state == S_LOW;
  assign counting       = probe_phase == P_SETTLE || probe_phase == P_COUNT ||
                          probe_phase == P_RETURN;
  assign advance_enable = !bracketing;
  assign prop_enable    = !bracketing && !counting;
  assign int_enable     = !bracketing && !counting;

  // Probe requests
  function automatic logic [7:0] halfway(input logic [7:0] low, input logic [7:0] high);
    halfway = 8'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  logic [9:0] target;
  logic [7:0] width0, width1, search_width;
  logic [7:0] search_mid, slicer_mid, span_mid;
  logic       probe_free, launch, launch_density;
  logic [7:0] launch_code;

  assign target       = pass == 2'd1 ? FULL_COUNT - FULL_COUNT / 4 : FULL_COUNT / 4;
  assign width0       = hi0 - lo0;
  assign width1       = hi1 - lo1;
  assign search_width = search_hi - search_lo;
  assign search_mid   = halfway(search_lo, search_hi);
  assign slicer_mid   = width1 > width0 ? halfway(lo1, hi1) : halfway(lo0, hi0);
  assign span_mid     = halfway(search_lo, bracket_high);
  assign probe_free   = !issued && !probe_done && probe_phase == P_IDLE;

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
        launch         = probe_free && (width0 > 8'd1 || width1 > 8'd1);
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

  assign lock_sum_next    = lock_sum + (vote_early ? 8'd1 : vote_late ? 8'hff : 8'd0);
  assign lock_active_next = lock_active + {6'd0, vote_early | vote_late};
  assign lock_spread      = lock_sum_next[7] ? -lock_sum_next : lock_sum_next;
  assign lock_window_end  = lock_count == 6'(LOCK_WINDOW - 1);
  assign lock_good        = lock_spread <= 8'(LOCK_SPREAD) && lock_active_next >= 7'(LOCK_ACTIVE);

  // Crossing and trim arithmetic
  logic        divide_start, divide_done;
  logic [15:0] divide_dividend, divide_divisor, quotient;
  logic [9:0]  ones_lo, ones_hi;
  logic [7:0]  slicer_lo;
  logic [12:0] crossing;
  logic [14:0] centre_sum;
  logic [8:0]  dac_rounded;
  logic [15:0] delta, worth_size, diff_full0, diff_full1;
  logic [12:0] height0, height1;
  logic        eye_open;
  logic [11:0] diff_trim, diff_size;
  logic [15:0] scaled_diff;
  logic        trim_negative;
  logic [5:0]  trim_code;

  assign ones_lo   = slicer ? ones_lo1 : ones_lo0;
  assign ones_hi   = slicer ? ones_hi1 : ones_hi0;
  assign slicer_lo = slicer ? lo1 : lo0;
  assign crossing  = {1'b0, slicer_lo, 4'd0} + {8'd0, quotient[4:0]};

  assign centre_sum  = {2'd0, cross25_0} + {2'd0, cross75_0} + {2'd0, cross25_1} + {2'd0, cross75_1};
  assign dac_rounded = 9'((centre_sum + 15'd32) >> 6);
  assign delta       = {3'd0, shifted0} - {3'd0, cross25_0} - {3'd0, shifted1} + {3'd0, cross25_1};
  assign worth_size  = worth[15] ? -worth : worth;

  // Noise alone also brackets and balances, but its 25 % and 75 % crossings lie within a code
  // or so of each other, so a real eye is told apart by the distance between them.
  assign height0  = cross25_0 - cross75_0;
  assign height1  = cross25_1 - cross75_1;
  assign eye_open = cross25_0 > cross75_0 && cross25_1 > cross75_1 &&
                    height0 >= 13'(EYE_MIN) && height1 >= 13'(EYE_MIN);

  function automatic logic [11:0] clamp_diff(input logic [15:0] value);
    if (!value[15] && value > 16'd2047)         clamp_diff = 12'd2047;
    else if (value[15] && value < 16'hf801)     clamp_diff = 12'h801;
    else                                         clamp_diff = value[11:0];
  endfunction

  assign diff_full0    = {3'd0, dac_centre, 5'd0} - {3'd0, cross25_0} - {3'd0, cross75_0};
  assign diff_full1    = {3'd0, dac_centre, 5'd0} - {3'd0, cross25_1} - {3'd0, cross75_1};
  assign diff_trim     = slicer ? diff1 : diff0;
  assign diff_size     = diff_trim[11] ? -diff_trim : diff_trim;
  assign scaled_diff   = 16'(TRIM_SHIFT) * {4'd0, diff_size};
  assign trim_negative = diff_trim[11] ^ worth[15];

  assign trim_code = trim_negative ? (quotient > 16'd32 ? 6'd0  : 6'(7'd32 - quotient[6:0]))
                                   : (quotient > 16'd31 ? 6'd63 : 6'(7'd32 + quotient[6:0]));

  assign divide_start    = (state == S_FRACTION || state == S_TRIM) && !divide_started;
  assign divide_dividend = state == S_TRIM ? scaled_diff + {1'b0, worth_size[15:1]}
                                           : {2'd0, ones_lo - target, 4'd0};
  assign divide_divisor  = state == S_TRIM ? worth_size : {6'd0, ones_lo - ones_hi};

  quelor_divide u_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (divide_dividend),
    .divisor  (divide_divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  assign centre0 = {3'd0, 13'((cross25_0 + cross75_0) >> 1)};
  assign centre1 = {3'd0, 13'((cross25_1 + cross75_1) >> 1)};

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
      probe_ones0     <= '0;
      probe_ones1     <= '0;
      probe_done      <= 1'b0;
      dac             <= 8'd128;
      dac_home        <= 8'd128;
      trim0           <= TRIM_MID;
      trim1           <= TRIM_MID;
      search_lo       <= '0;
      search_hi       <= '0;
      bracket_low     <= '0;
      bracket_high    <= '0;
      mid_ones0       <= '0;
      mid_ones1       <= '0;
      lo0             <= '0;
      hi0             <= '0;
      lo1             <= '0;
      hi1             <= '0;
      ones_lo0        <= '0;
      ones_hi0        <= '0;
      ones_lo1        <= '0;
      ones_hi1        <= '0;
      pass            <= '0;
      slicer          <= 1'b0;
      divide_started  <= 1'b0;
      cross25_0       <= '0;
      cross25_1       <= '0;
      cross75_0       <= '0;
      cross75_1       <= '0;
      shifted0        <= '0;
      shifted1        <= '0;
      dac_final       <= '0;
      dac_centre      <= '0;
      eye_ok          <= 1'b0;
      worth           <= '0;
      diff0           <= '0;
      diff1           <= '0;
      lock_count      <= '0;
      lock_sum        <= '0;
      lock_active     <= '0;
      locked          <= 1'b0;
      timeout         <= 1'b0;
    end else begin
      probe_done <= 1'b0;
      if (step_words != 11'h7ff) step_words <= step_words + 11'd1;

      // Probe: settle, count, then for a density count return to the middle code and relock
      case (probe_phase)
        P_SETTLE:
          if (probe_words == 7'(SETTLE_WORDS - 1)) begin
            probe_phase     <= P_COUNT;
            probe_words     <= '0;
            probe_all_ones  <= 1'b1;
            probe_all_zeros <= 1'b1;
            probe_ones0     <= '0;
            probe_ones1     <= '0;
          end else begin
            probe_words <= probe_words + 7'd1;
          end
        P_COUNT: begin
          probe_all_ones  <= probe_all_ones & word_all_ones;
          probe_all_zeros <= probe_all_zeros & word_all_zeros;
          probe_ones0     <= probe_ones0 + {6'd0, word_ones0};
          probe_ones1     <= probe_ones1 + {6'd0, word_ones1};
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
        trim0          <= TRIM_MID;
        trim1          <= TRIM_MID;
        locked         <= 1'b0;
        timeout        <= 1'b0;
      end else if (step_limit != 11'd0 && step_words >= step_limit) begin
        state       <= S_FAIL;
        probe_phase <= P_IDLE;
        dac         <= dac_home;
        timeout     <= 1'b1;
      end else begin
        case (state)
          S_START:
            if (step_words == 11'(START_WORDS - 1)) begin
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
            if (step_words >= 11'(LOCK_SETTLE)) begin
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
              issued    <= 1'b0;
              mid_ones0 <= probe_ones0;
              mid_ones1 <= probe_ones1;
              state     <= S_SETUP;
            end

          // Each slicer's bracket: the middle code and whichever end lies across the target
          S_SETUP: begin
            if (mid_ones0 > target) begin
              lo0 <= dac_home;     ones_lo0 <= mid_ones0;
              hi0 <= bracket_high; ones_hi0 <= 10'd0;
            end else begin
              lo0 <= bracket_low;  ones_lo0 <= FULL_COUNT;
              hi0 <= dac_home;     ones_hi0 <= mid_ones0;
            end
            if (mid_ones1 > target) begin
              lo1 <= dac_home;     ones_lo1 <= mid_ones1;
              hi1 <= bracket_high; ones_hi1 <= 10'd0;
            end else begin
              lo1 <= bracket_low;  ones_lo1 <= FULL_COUNT;
              hi1 <= dac_home;     ones_hi1 <= mid_ones1;
            end
            state <= S_SEARCH;
          end

          // Bisection on both slicers, each probe narrowing every bracket it falls inside
          S_SEARCH:
            if (probe_done) begin
              issued <= 1'b0;
              if (probe_code > lo0 && probe_code < hi0) begin
                if (probe_ones0 > target) begin lo0 <= probe_code; ones_lo0 <= probe_ones0; end
                else                      begin hi0 <= probe_code; ones_hi0 <= probe_ones0; end
              end
              if (probe_code > lo1 && probe_code < hi1) begin
                if (probe_ones1 > target) begin lo1 <= probe_code; ones_lo1 <= probe_ones1; end
                else                      begin hi1 <= probe_code; ones_hi1 <= probe_ones1; end
              end
            end else if (!issued && width0 <= 8'd1 && width1 <= 8'd1) begin
              state          <= S_FRACTION;
              slicer         <= 1'b0;
              divide_started <= 1'b0;
            end

          // Crossing to 1/16 of a code between the last two counts
          S_FRACTION:
            if (!divide_started) begin
              divide_started <= 1'b1;
            end else if (divide_done) begin
              divide_started <= 1'b0;
              slicer         <= ~slicer;
              case ({pass, slicer})
                3'b000:  cross25_0 <= crossing;
                3'b001:  cross25_1 <= crossing;
                3'b010:  cross75_0 <= crossing;
                3'b011:  cross75_1 <= crossing;
                3'b100:  shifted0  <= crossing;
                default: shifted1  <= crossing;
              endcase
              if (slicer) begin
                step_words <= '0;
                case (pass)
                  2'd0: begin
                    pass  <= 2'd1;
                    state <= S_SETUP;
                  end
                  2'd1: begin
                    pass  <= 2'd2;
                    state <= S_MID;
                    trim0 <= TRIM_MID + 6'(TRIM_SHIFT);
                    trim1 <= TRIM_MID - 6'(TRIM_SHIFT);
                  end
                  default: begin
                    state <= S_COMPUTE;
                    trim0 <= TRIM_MID;
                    trim1 <= TRIM_MID;
                  end
                endcase
              end
            end

          // DAC from the mean centre, and the trim worth from the shifted pass
          // The checks and the distances take a word clock of their own, because the sums
          // behind them do not fit one word clock at the slow corner.
          S_COMPUTE: begin
            dac_final  <= dac_rounded[8] ? 8'd255 : dac_rounded[7:0];
            dac_centre <= dac_rounded[7:0];
            worth      <= delta;
            eye_ok     <= eye_open;
            state      <= S_CHECK;
          end

          S_CHECK: begin
            diff0 <= clamp_diff(diff_full0);
            diff1 <= clamp_diff(diff_full1);
            if (!eye_ok || worth_size < 16'(WORTH_MIN)) begin
              state   <= S_FAIL;
              timeout <= 1'b1;
            end else begin
              state          <= S_TRIM;
              slicer         <= 1'b0;
              divide_started <= 1'b0;
            end
          end

          // Each trim takes its own slicer's distance from the DAC code that is set
          S_TRIM:
            if (!divide_started) begin
              divide_started <= 1'b1;
            end else if (divide_done) begin
              divide_started <= 1'b0;
              slicer         <= ~slicer;
              if (!slicer) begin
                trim0 <= trim_code;
              end else begin
                trim1      <= trim_code;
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
