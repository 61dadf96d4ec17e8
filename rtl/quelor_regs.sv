// Register block on the word clock
module quelor_regs #(
  parameter bit QUARTER_RATE = 1'b0,
  parameter int ADDR_BITS    = QUARTER_RATE ? 5 : 4,
  parameter int CODE_BITS    = QUARTER_RATE ? 7 : 6,
  parameter int SLICERS      = QUARTER_RATE ? 4 : 2
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [ADDR_BITS-1:0] reg_addr,
  // Bit 14 has no register behind it in any address, so writes to it are dropped.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]          reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                 reg_we,
  output logic [15:0]          reg_rdata,

  // status and codes
  input  logic                 locked,
  input  logic                 timeout,
  input  logic [3:0]           state,
  input  logic                 prbs_synced,
  input  logic [7:0]           dac_code,
  input  logic [CODE_BITS-1:0] pi_code,
  input  logic [5:0]           trim_code [SLICERS],
  input  logic [15:0]          errors,
  input  logic [15:0]          freq,
  input  logic [7:0]           bracket_low,
  input  logic [7:0]           bracket_high,
  input  logic [15:0]          worth,
  input  logic [15:0]          centre [SLICERS],

  // overrides
  output logic                 force_dac,
  output logic                 force_pi,
  output logic                 force_trim,
  output logic                 hold_cdr,
  output logic                 restart,
  output logic                 errors_clear,
  output logic [7:0]           forced_dac,
  output logic [CODE_BITS-1:0] forced_pi,
  output logic [5:0]           forced_trim [SLICERS]
);

  localparam logic [4:0] ADDR_STATUS    = 5'h00;
  localparam logic [4:0] ADDR_CONTROL   = 5'h01;
  localparam logic [4:0] ADDR_DAC_SET   = 5'h02;
  localparam logic [4:0] ADDR_PI_SET    = 5'h03;
  localparam logic [4:0] ADDR_TRIM_SET  = 5'h04;
  localparam logic [4:0] ADDR_DAC       = 5'h05;
  localparam logic [4:0] ADDR_PI        = 5'h06;
  localparam logic [4:0] ADDR_TRIM      = 5'h07;
  localparam logic [4:0] ADDR_ERRORS    = 5'h08;
  localparam logic [4:0] ADDR_FREQ      = 5'h09;
  localparam logic [4:0] ADDR_WORTH     = 5'h0a;
  localparam logic [4:0] ADDR_BRACKET   = 5'h0b;
  localparam logic [4:0] ADDR_CENTRE0   = 5'h0c;
  localparam logic [4:0] ADDR_CENTRE1   = 5'h0d;
  localparam logic [4:0] ADDR_TRIM_SET2 = 5'h0e;
  localparam logic [4:0] ADDR_TRIM2     = 5'h0f;
  localparam logic [4:0] ADDR_CENTRE2   = 5'h10;
  localparam logic [4:0] ADDR_CENTRE3   = 5'h11;

  logic [4:0]  address;
  logic [15:0] pi_read;

  assign address = 5'(reg_addr);

  // The 2 Gb/s map reads the edge code beside the data code
  if (QUARTER_RATE) begin : g_one_code
    assign pi_read = 16'(pi_code);
  end else begin : g_two_codes
    assign pi_read = {2'd0, 6'(pi_code + CODE_BITS'(16)), 2'd0, 6'(pi_code)};
  end

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      force_dac    <= 1'b0;
      force_pi     <= 1'b0;
      force_trim   <= 1'b0;
      hold_cdr     <= 1'b0;
      restart      <= 1'b0;
      errors_clear <= 1'b0;
      forced_dac   <= 8'd128;
      forced_pi    <= '0;
      for (int k = 0; k < SLICERS; k++) forced_trim[k] <= 6'd32;
    end else begin
      restart      <= reg_we && address == ADDR_CONTROL && reg_wdata[15];
      errors_clear <= reg_we && address == ADDR_ERRORS;
      if (reg_we)
        case (address)
          ADDR_CONTROL: {hold_cdr, force_trim, force_pi, force_dac} <= reg_wdata[3:0];
          ADDR_DAC_SET: forced_dac <= reg_wdata[7:0];
          ADDR_PI_SET:  forced_pi  <= reg_wdata[CODE_BITS-1:0];
          ADDR_TRIM_SET: begin
            forced_trim[0] <= reg_wdata[5:0];
            forced_trim[1] <= reg_wdata[13:8];
          end
          ADDR_TRIM_SET2:
            if (SLICERS > 2) begin
              forced_trim[SLICERS-2] <= reg_wdata[5:0];
              forced_trim[SLICERS-1] <= reg_wdata[13:8];
            end
          default: ;
        endcase
    end

  // Reads, one word clock after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (address)
        ADDR_STATUS:    reg_rdata <= {7'd0, prbs_synced, state, 2'd0, timeout, locked};
        ADDR_CONTROL:   reg_rdata <= {12'd0, hold_cdr, force_trim, force_pi, force_dac};
        ADDR_DAC_SET:   reg_rdata <= {8'd0, forced_dac};
        ADDR_PI_SET:    reg_rdata <= 16'(forced_pi);
        ADDR_TRIM_SET:  reg_rdata <= {2'd0, forced_trim[1], 2'd0, forced_trim[0]};
        ADDR_DAC:       reg_rdata <= {8'd0, dac_code};
        ADDR_PI:        reg_rdata <= pi_read;
        ADDR_TRIM:      reg_rdata <= {2'd0, trim_code[1], 2'd0, trim_code[0]};
        ADDR_ERRORS:    reg_rdata <= errors;
        ADDR_FREQ:      reg_rdata <= freq;
        ADDR_WORTH:     reg_rdata <= worth;
        ADDR_BRACKET:   reg_rdata <= {bracket_high, bracket_low};
        ADDR_CENTRE0:   reg_rdata <= centre[0];
        ADDR_CENTRE1:   reg_rdata <= centre[1];
        ADDR_TRIM_SET2: reg_rdata <= SLICERS > 2 ? {2'd0, forced_trim[SLICERS-1], 2'd0, forced_trim[SLICERS-2]} : '0;
        ADDR_TRIM2:     reg_rdata <= SLICERS > 2 ? {2'd0, trim_code[SLICERS-1], 2'd0, trim_code[SLICERS-2]} : '0;
        ADDR_CENTRE2:   reg_rdata <= SLICERS > 2 ? centre[SLICERS-2] : '0;
        ADDR_CENTRE3:   reg_rdata <= SLICERS > 2 ? centre[SLICERS-1] : '0;
        default:        reg_rdata <= '0;
      endcase

endmodule
