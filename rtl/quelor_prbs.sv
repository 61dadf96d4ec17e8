// PRBS7 checker (x^7 + x^6 + 1) on the received words
//
// While searching, each bit is predicted from the received bits before it, and after four
// error-free words in a row the checker loads that history into its own generator. From then
// on the generator runs free and every received bit that differs from it counts once. Errors
// also count while searching, so a stream that never syncs cannot read as error-free. The
// quarter-rate build registers each word's count before adding it, one word later.
module quelor_prbs #(
  parameter bit QUARTER_RATE = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic [15:0] data_word,
  output logic        synced,
  output logic [15:0] errors
);

  // history holds the last seven bits, oldest in bit 0
  logic [6:0]  history;
  logic [1:0]  clean_words;
  logic        started;
  logic [15:0] expected, generated, mismatch;
  logic [4:0]  word_errors, counted_errors, added_errors;
  logic [16:0] error_sum;
  logic [16:0] received_run;

  // Prediction
  function automatic logic [15:0] run_on(input logic [6:0] seed);
    logic [22:0] run;
    run = {16'd0, seed};
    for (int i = 0; i < 16; i++) run[i + 7] = run[i + 1] ^ run[i];
    run_on = run[22:7];
  endfunction

  assign received_run = {data_word[9:0], history};
  assign expected     = received_run[16:1] ^ received_run[15:0];
  assign generated    = run_on(history);

  assign mismatch = data_word ^ (synced ? generated : expected);

  always_comb begin
    word_errors = 5'd0;
    for (int i = 0; i < 16; i++) word_errors = word_errors + {4'd0, mismatch[i]};
  end

  // PRBS7 never holds seven zeros in a row, so a zero history while searching is one more error
  assign counted_errors = word_errors + {4'd0, !synced && history == 7'd0};
  assign error_sum      = {1'b0, errors} + {12'd0, added_errors};

  if (QUARTER_RATE) begin : g_registered_count
    logic [4:0] held_errors;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)                            held_errors <= '0;
      else if (!enable || clear || !started) held_errors <= '0;
      else                                   held_errors <= counted_errors;

    assign added_errors = held_errors;
  end else begin : g_direct_count
    assign added_errors = counted_errors;
  end

  // Search and count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      clean_words <= '0;
      started     <= 1'b0;
      synced      <= 1'b0;
      errors      <= '0;
    end else if (!enable || clear) begin
      history     <= '0;
      clean_words <= '0;
      started     <= 1'b0;
      synced      <= 1'b0;
      if (clear) errors <= '0;
    end else if (!started) begin
      history <= data_word[15:9];
      started <= 1'b1;
    end else begin
      history <= synced ? generated[15:9] : data_word[15:9];
      errors  <= error_sum[16] ? 16'hffff : error_sum[15:0];
      if (!synced) begin
        if (mismatch != 16'd0 || history == 7'd0) clean_words <= '0;
        else if (clean_words == 2'd3)             synced <= 1'b1;
        else                                      clean_words <= clean_words + 2'd1;
      end
    end

endmodule
