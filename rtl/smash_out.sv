// Output logic of the modulator: code capture, signed sum and overload flag.
`timescale 1ns/1ps
module smash_out (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              d1_hi,
  input  logic              d1_lo,
  input  logic              d2_hi,
  input  logic              d2_lo,
  output logic        [1:0] d1,     // two's complement, as are d2 and y
  output logic        [1:0] d2,
  output logic        [2:0] y,
  output logic              ovf
);

  localparam int HOLD_LIMIT = 16;   // clocks of one nonzero D2 that set ovf

  // CODE DECODE
  // An illegal code with hi and lo both high reads as zero, as dem reads it.
  logic signed [1:0] d1_next, d2_next;
  assign d1_next = {d1_lo && !d1_hi, d1_hi != d1_lo};
  assign d2_next = {d2_lo && !d2_hi, d2_hi != d2_lo};

  // HOLD COUNT
  // The count saturates at the limit, so ovf stays asserted for as long as D2 holds.
  logic [4:0] held, held_next;
  assign held_next = (d2_next == 2'sd0)     ? 5'd0 :
                     (d2_next != d2)        ? 5'd1 :
                     (held == HOLD_LIMIT)   ? held : held + 5'd1;

  // RISING-EDGE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d1   <= '0;
      d2   <= '0;
      y    <= '0;
      ovf  <= 1'b0;
      held <= '0;
    end else begin
      d1   <= d1_next;
      d2   <= d2_next;
      y    <= {d1_next[1], d1_next} + {d2_next[1], d2_next};
      ovf  <= held_next == HOLD_LIMIT;
      held <= held_next;
    end
  end

endmodule
