// Quelor receive logic
//
// rx_bits are deserialised to 16-bit words on clk125, and every word feeds the CDR, the
// calibration and the PRBS7 checker. After reset the sequencer calibrates the postamplifier DAC
// and the data slicer trims on live data with the CDR closed, then asserts locked and starts the
// checker. The register block reads every code and can force the DAC, interpolator and trims.
module quelor_logic (
  input  logic        clk500,
  input  logic        rst_n,
  input  logic [7:0]  rx_bits,

  output logic [15:0] pi_data_sel,
  output logic [15:0] pi_edge_sel,
  output logic [1:0]  pi_data_sign,
  output logic [1:0]  pi_edge_sign,
  output logic [7:0]  pa_dac,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,

  output logic [15:0] word,
  output logic        word_valid,
  output logic        clk125,

  output logic        locked,
  output logic        timeout,
  output logic [15:0] prbs_errors,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  // Deserialiser and word clock
  logic [15:0] data_word, edge_word;
  logic        deser_valid;
  logic        rst125_n;

  quelor_deser u_deser (
    .clk500     (clk500),
    .rst_n      (rst_n),
    .rx_bits    (rx_bits),
    .clk125     (clk125),
    .data_word  (data_word),
    .edge_word  (edge_word),
    .word_valid (deser_valid)
  );

  quelor_reset_sync u_reset125 (
    .clk        (clk125),
    .rst_n      (rst_n),
    .rst_sync_n (rst125_n)
  );

  // Register block
  logic        force_dac, force_pi, force_trim, hold_cdr, restart, errors_clear;
  logic [7:0]  forced_dac;
  logic [5:0]  forced_pi, forced_trim0, forced_trim1;
  logic [3:0]  state;
  logic        prbs_synced;
  logic [5:0]  pi_code;
  logic [15:0] freq, worth, centre0, centre1;
  logic [7:0]  bracket_low, bracket_high;

  quelor_regs u_regs (
    .clk          (clk125),
    .rst_n        (rst125_n),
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
    .trim0_code   (trim_d0),
    .trim1_code   (trim_d1),
    .errors       (prbs_errors),
    .freq         (freq),
    .bracket_low  (bracket_low),
    .bracket_high (bracket_high),
    .worth        (worth),
    .centre0      (centre0),
    .centre1      (centre1),
    .force_dac    (force_dac),
    .force_pi     (force_pi),
    .force_trim   (force_trim),
    .hold_cdr     (hold_cdr),
    .restart      (restart),
    .errors_clear (errors_clear),
    .forced_dac   (forced_dac),
    .forced_pi    (forced_pi),
    .forced_trim0 (forced_trim0),
    .forced_trim1 (forced_trim1)
  );

  // CDR
  logic vote_early, vote_late;
  logic prop_enable, int_enable, advance_enable;

  quelor_cdr u_cdr (
    .clk            (clk125),
    .rst_n          (rst125_n),
    .data_word      (data_word),
    .edge_word      (edge_word),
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
  logic [5:0] cal_trim0, cal_trim1;

  quelor_calib u_calib (
    .clk            (clk125),
    .rst_n          (rst125_n),
    .restart        (restart),
    .data_word      (data_word),
    .vote_early     (vote_early),
    .vote_late      (vote_late),
    .dac            (cal_dac),
    .trim0          (cal_trim0),
    .trim1          (cal_trim1),
    .prop_enable    (prop_enable),
    .int_enable     (int_enable),
    .advance_enable (advance_enable),
    .locked         (locked),
    .timeout        (timeout),
    .state          (state),
    .bracket_low    (bracket_low),
    .bracket_high   (bracket_high),
    .worth          (worth),
    .centre0        (centre0),
    .centre1        (centre1)
  );

  // PRBS7 checker, counting once locked
  quelor_prbs u_prbs (
    .clk       (clk125),
    .rst_n     (rst125_n),
    .enable    (locked),
    .clear     (errors_clear),
    .data_word (data_word),
    .synced    (prbs_synced),
    .errors    (prbs_errors)
  );

  // Output registers
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      pa_dac     <= 8'd128;
      trim_d0    <= 6'd32;
      trim_d1    <= 6'd32;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      pa_dac     <= force_dac ? forced_dac : cal_dac;
      trim_d0    <= force_trim ? forced_trim0 : cal_trim0;
      trim_d1    <= force_trim ? forced_trim1 : cal_trim1;
      word       <= data_word;
      word_valid <= deser_valid && locked;
    end

endmodule
