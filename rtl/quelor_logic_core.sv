// Quelor receive logic for either rate
//
// rx_bits are deserialised to 16-bit words on the word clock, and every word feeds the CDR, the
// calibration and the PRBS7 checker. After reset the sequencer calibrates the postamplifier DAC
// and the data slicer trims on live data with the CDR closed, then asserts locked and starts the
// checker. The register block reads every code and can force the DAC, interpolator and trims.
module quelor_logic_core #(
  parameter bit QUARTER_RATE = 1'b0,
  parameter int GROUP_BITS   = QUARTER_RATE ? 16 : 8,
  parameter int SLICERS      = QUARTER_RATE ? 4 : 2,
  parameter int CODE_BITS    = QUARTER_RATE ? 7 : 6,
  parameter int UNITS        = 2 ** (CODE_BITS - 2),
  parameter int ADDR_BITS    = QUARTER_RATE ? 5 : 4
) (
  input  logic                  clk_in,
  input  logic                  rst_n,
  input  logic [GROUP_BITS-1:0] rx_bits,

  output logic [UNITS-1:0]      pi_data_sel,
  output logic [UNITS-1:0]      pi_edge_sel,
  output logic [1:0]            pi_data_sign,
  output logic [1:0]            pi_edge_sign,
  output logic [7:0]            pa_dac,
  output logic [5:0]            trim [SLICERS],

  output logic [15:0]           word,
  output logic                  word_valid,
  output logic                  clk_word,

  output logic                  locked,
  output logic                  timeout,
  output logic [15:0]           prbs_errors,

  input  logic [ADDR_BITS-1:0]  reg_addr,
  input  logic [15:0]           reg_wdata,
  input  logic                  reg_we,
  output logic [15:0]           reg_rdata
);

  // Deserialiser and word clock
  logic [15:0] data_word, edge_word;
  logic [15:0] group_votes;
  logic        deser_valid;
  logic        rst_word_n;

  quelor_deser_core #(.QUARTER_RATE(QUARTER_RATE)) u_deser (
    .clk_in      (clk_in),
    .rst_n       (rst_n),
    .rx_bits     (rx_bits),
    .clk_word    (clk_word),
    .data_word   (data_word),
    .edge_word   (edge_word),
    .group_votes (group_votes),
    .word_valid  (deser_valid)
  );

  quelor_reset_sync u_reset_word (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .rst_sync_n (rst_word_n)
  );

  // Register block
  logic                 force_dac, force_pi, force_trim, hold_cdr, restart, errors_clear;
  logic [7:0]           forced_dac;
  logic [CODE_BITS-1:0] forced_pi, pi_code;
  logic [5:0]           forced_trim [SLICERS];
  logic [3:0]           state;
  logic                 prbs_synced;
  logic [15:0]          freq, worth;
  logic [15:0]          centre [SLICERS];
  logic [7:0]           bracket_low, bracket_high;

  quelor_regs #(.QUARTER_RATE(QUARTER_RATE)) u_regs (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .locked       (locked),
    .timeout      (timeout),
    .state        (state),
    .prbs_synced  (prbs_synced),
    .dac_code     (pa_dac),
    .pi_code      (pi_code),
    .trim_code    (trim),
    .errors       (prbs_errors),
    .freq         (freq),
    .bracket_low  (bracket_low),
    .bracket_high (bracket_high),
    .worth        (worth),
    .centre       (centre),
    .force_dac    (force_dac),
    .force_pi     (force_pi),
    .force_trim   (force_trim),
    .hold_cdr     (hold_cdr),
    .restart      (restart),
    .errors_clear (errors_clear),
    .forced_dac   (forced_dac),
    .forced_pi    (forced_pi),
    .forced_trim  (forced_trim)
  );

  // CDR
  logic vote_early, vote_late;
  logic prop_enable, int_enable, advance_enable;

  quelor_cdr #(.QUARTER_RATE(QUARTER_RATE)) u_cdr (
    .clk            (clk_word),
    .rst_n          (rst_word_n),
    .data_word      (data_word),
    .edge_word      (edge_word),
    .group_votes    (group_votes),
    .prop_enable    (prop_enable && !hold_cdr),
    .int_enable     (int_enable && !hold_cdr),
    .advance_enable (advance_enable && !hold_cdr),
    .force_enable   (force_pi),
    .force_code     (forced_pi),
    .vote_early     (vote_early),
    .vote_late      (vote_late),
    .code           (pi_code),
    .freq           (freq),
    .pi_data_sel    (pi_data_sel),
    .pi_edge_sel    (pi_edge_sel),
    .pi_data_sign   (pi_data_sign),
    .pi_edge_sign   (pi_edge_sign)
  );

  // Calibration and sequencer
  logic [7:0] cal_dac;
  logic [5:0] cal_trim [SLICERS];

  quelor_calib #(.QUARTER_RATE(QUARTER_RATE)) u_calib (
    .clk            (clk_word),
    .rst_n          (rst_word_n),
    .restart        (restart),
    .data_word      (data_word),
    .vote_early     (vote_early),
    .vote_late      (vote_late),
    .dac            (cal_dac),
    .trim           (cal_trim),
    .prop_enable    (prop_enable),
    .int_enable     (int_enable),
    .advance_enable (advance_enable),
    .locked         (locked),
    .timeout        (timeout),
    .state          (state),
    .bracket_low    (bracket_low),
    .bracket_high   (bracket_high),
    .worth          (worth),
    .centre         (centre)
  );

  // PRBS7 checker, counting once locked
  quelor_prbs #(.QUARTER_RATE(QUARTER_RATE)) u_prbs (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .enable    (locked),
    .clear     (errors_clear),
    .data_word (data_word),
    .synced    (prbs_synced),
    .errors    (prbs_errors)
  );

  // Output registers
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      pa_dac     <= 8'd128;
      word       <= '0;
      word_valid <= 1'b0;
      for (int k = 0; k < SLICERS; k++) trim[k] <= 6'd32;
    end else begin
      pa_dac     <= force_dac ? forced_dac : cal_dac;
      word       <= data_word;
      word_valid <= deser_valid && locked;
      for (int k = 0; k < SLICERS; k++) trim[k] <= force_trim ? forced_trim[k] : cal_trim[k];
    end

endmodule
