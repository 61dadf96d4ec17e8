// Register block on the word clock
module quelor_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  // Bit 14 has no register behind it in any address, so writes to it are dropped.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // status and codes
  input  logic        locked,
  input  logic        timeout,
  input  logic [3:0]  state,
  input  logic        prbs_synced,
  input  logic [7:0]  dac_code,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  trim0_code,
  input  logic [5:0]  trim1_code,
  input  logic [15:0] errors,
  input  logic [15:0] freq,
  input  logic [7:0]  bracket_low,
  input  logic [7:0]  bracket_high,
  input  logic [15:0] worth,
  input  logic [15:0] centre0,
  input  logic [15:0] centre1,

  // overrides
  output logic        force_dac,
  output logic        force_pi,
  output logic        force_trim,
  output logic        hold_cdr,
  output logic        restart,
  output logic        errors_clear,
  output logic [7:0]  forced_dac,
  output logic [5:0]  forced_pi,
  output logic [5:0]  forced_trim0,
  output logic [5:0]  forced_trim1
);

  localparam logic [3:0] ADDR_STATUS  = 4'h0;
  localparam logic [3:0] ADDR_CONTROL = 4'h1;
  localparam logic [3:0] ADDR_DAC_SET = 4'h2;
  localparam logic [3:0] ADDR_PI_SET  = 4'h3;
  localparam logic [3:0] ADDR_TRIM_SET = 4'h4;
  localparam logic [3:0] ADDR_DAC     = 4'h5;
  localparam logic [3:0] ADDR_PI      = 4'h6;
  localparam logic [3:0] ADDR_TRIM    = 4'h7;
  localparam logic [3:0] ADDR_ERRORS  = 4'h8;
  localparam logic [3:0] ADDR_FREQ    = 4'h9;
  localparam logic [3:0] ADDR_WORTH   = 4'ha;
  localparam logic [3:0] ADDR_BRACKET = 4'hb;
  localparam logic [3:0] ADDR_CENTRE0 = 4'hc;
  localparam logic [3:0] ADDR_CENTRE1 = 4'hd;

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
      forced_pi    <= 6'd0;
      forced_trim0 <= 6'd32;
      forced_trim1 <= 6'd32;
    end else begin
      restart      <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[15];
      errors_clear <= reg_we && reg_addr == ADDR_ERRORS;
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL: {hold_cdr, force_trim, force_pi, force_dac} <= reg_wdata[3:0];
          ADDR_DAC_SET: forced_dac <= reg_wdata[7:0];
          ADDR_PI_SET:  forced_pi  <= reg_wdata[5:0];
          ADDR_TRIM_SET: begin
            forced_trim0 <= reg_wdata[5:0];
            forced_trim1 <= reg_wdata[13:8];
          end
          default: ;
        endcase
    end

  // Reads, one word clock after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_STATUS:   reg_rdata <= {7'd0, prbs_synced, state, 2'd0, timeout, locked};
        ADDR_CONTROL:  reg_rdata <= {12'd0, hold_cdr, force_trim, force_pi, force_dac};
        ADDR_DAC_SET:  reg_rdata <= {8'd0, forced_dac};
        ADDR_PI_SET:   reg_rdata <= {10'd0, forced_pi};
        ADDR_TRIM_SET: reg_rdata <= {2'd0, forced_trim1, 2'd0, forced_trim0};
        ADDR_DAC:      reg_rdata <= {8'd0, dac_code};
        ADDR_PI:       reg_rdata <= {2'd0, pi_code + 6'd16, 2'd0, pi_code};
        ADDR_TRIM:     reg_rdata <= {2'd0, trim1_code, 2'd0, trim0_code};
        ADDR_ERRORS:   reg_rdata <= errors;
        ADDR_FREQ:     reg_rdata <= freq;
        ADDR_WORTH:    reg_rdata <= worth;
        ADDR_BRACKET:  reg_rdata <= {bracket_high, bracket_low};
        ADDR_CENTRE0:  reg_rdata <= centre0;
        ADDR_CENTRE1:  reg_rdata <= centre1;
        default:       reg_rdata <= '0;
      endcase

endmodule
