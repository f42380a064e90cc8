// Falling-edge code retiming with first-order mismatch shaping of the first-loop DAC cells A and B.
`timescale 1ns/1ps
module dem (
  input  logic clk,
  input  logic rst_n,
  input  logic q1_hi,
  input  logic q1_lo,
  input  logic q2_hi,
  input  logic q2_lo,
  output logic a_hi,
  output logic a_lo,
  output logic b_hi,
  output logic b_lo,
  output logic e_hi,
  output logic e_lo,
  output logic c_hi,
  output logic c_lo,
  output logic d1_hi,
  output logic d1_lo,
  output logic d2_hi,
  output logic d2_lo
);

  // CODES AS SIGNED VALUES
  // Both comparators of a quantizer firing at once reads as code 0, so a DAC cell
  // never gets its hi and lo switches on together.
  logic signed [2:0] d1, d2, diff;
  logic signed [2:0] sum, sum_next;   // running sum of (B - A), within -2..+2
  logic swap;

  assign d1   = (q1_hi && !q1_lo) ? 3'sd1 : (q1_lo && !q1_hi) ? -3'sd1 : 3'sd0;
  assign d2   = (q2_hi && !q2_lo) ? 3'sd1 : (q2_lo && !q2_hi) ? -3'sd1 : 3'sd0;
  assign diff = d2 - d1;

  // ASSIGNMENT RULE
  // Swapping moves the sum by -diff instead of +diff, which is nearer zero exactly
  // when sum and diff have the same sign. A zero sum is a tie and keeps A = D1.
  assign swap     = (sum > 0 && diff > 0) || (sum < 0 && diff < 0);
  assign sum_next = swap ? sum - diff : sum + diff;

  // FALLING-EDGE REGISTERS
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum  <= '0;
      a_hi <= 1'b0;
      a_lo <= 1'b0;
      b_hi <= 1'b0;
      b_lo <= 1'b0;
      e_hi <= 1'b0;
      e_lo <= 1'b0;
      c_hi <= 1'b0;
      c_lo <= 1'b0;
    end else begin
      sum  <= sum_next;
      a_hi <= (swap ? d2 : d1) > 0;
      a_lo <= (swap ? d2 : d1) < 0;
      b_hi <= (swap ? d1 : d2) > 0;
      b_lo <= (swap ? d1 : d2) < 0;
      e_hi <= d1 > 0;
      e_lo <= d1 < 0;
      c_hi <= d2 > 0;
      c_lo <= d2 < 0;
    end
  end

  // OUTPUT CODES
  // The outputs share the DACe and DAC2 registers and are buffered after synthesis.
  assign d1_hi = e_hi;
  assign d1_lo = e_lo;
  assign d2_hi = c_hi;
  assign d2_lo = c_lo;

endmodule
