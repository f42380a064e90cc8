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
  logic a_hi_q, a_lo_q, b_hi_q, b_lo_q, e_hi_q, e_lo_q, c_hi_q, c_lo_q;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum    <= '0;
      a_hi_q <= 1'b0;
      a_lo_q <= 1'b0;
      b_hi_q <= 1'b0;
      b_lo_q <= 1'b0;
      e_hi_q <= 1'b0;
      e_lo_q <= 1'b0;
      c_hi_q <= 1'b0;
      c_lo_q <= 1'b0;
    end else begin
      sum    <= sum_next;
      a_hi_q <= (swap ? d2 : d1) > 0;
      a_lo_q <= (swap ? d2 : d1) < 0;
      b_hi_q <= (swap ? d1 : d2) > 0;
      b_lo_q <= (swap ? d1 : d2) < 0;
      e_hi_q <= d1 > 0;
      e_lo_q <= d1 < 0;
      c_hi_q <= d2 > 0;
      c_lo_q <= d2 < 0;
    end
  end

  // DAC CODES
  // While rst_n is low the DACs follow the quantizers directly, with A = D1 and
  // B = D2, so both loops stay closed and their integrators in range through reset.
  // Only the output codes and the running sum are held at zero.
  assign a_hi = rst_n ? a_hi_q : d1 > 0;
  assign a_lo = rst_n ? a_lo_q : d1 < 0;
  assign b_hi = rst_n ? b_hi_q : d2 > 0;
  assign b_lo = rst_n ? b_lo_q : d2 < 0;
  assign e_hi = rst_n ? e_hi_q : d1 > 0;
  assign e_lo = rst_n ? e_lo_q : d1 < 0;
  assign c_hi = rst_n ? c_hi_q : d2 > 0;
  assign c_lo = rst_n ? c_lo_q : d2 < 0;

  // OUTPUT CODES
  // The outputs share the DACe and DAC2 registers and are buffered after synthesis.
  assign d1_hi = e_hi_q;
  assign d1_lo = e_lo_q;
  assign d2_hi = c_hi_q;
  assign d2_lo = c_lo_q;

endmodule
