// Sequential unsigned divider, one quotient bit a clock
module quelor_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dividend,
  input  logic [15:0] divisor,
  output logic        done,
  output logic [15:0] quotient
);

  logic [15:0] remainder, divisor_held;
  logic [4:0]  bits_left;
  logic [16:0] trial;
  logic        busy;

  assign trial = {remainder, quotient[15]} - {1'b0, divisor_held};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder    <= '0;
      divisor_held <= '0;
      quotient     <= '0;
      bits_left    <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder    <= '0;
        divisor_held <= divisor;
        quotient     <= dividend;
        bits_left    <= 5'd16;
        busy         <= 1'b1;
      end else if (busy) begin
        if (trial[16]) begin
          remainder <= {remainder[14:0], quotient[15]};
          quotient  <= {quotient[14:0], 1'b0};
        end else begin
          remainder <= trial[15:0];
          quotient  <= {quotient[14:0], 1'b1};
        end
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
