// Logic of the modulator as one block for the place-and-route flow: dem followed by smash_out.
`timescale 1ns/1ps
module smash_logic (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              q1_hi,
  input  logic              q1_lo,
  input  logic              q2_hi,
  input  logic              q2_lo,
  output logic              a_hi,
  output logic              a_lo,
  output logic              b_hi,
  output logic              b_lo,
  output logic              e_hi,
  output logic              e_lo,
  output logic              c_hi,
  output logic              c_lo,
  output logic        [1:0] d1,     // two's complement, as are d2 and y
  output logic        [1:0] d2,
  output logic        [2:0] y,
  output logic              ovf
);

  logic d1_hi, d1_lo, d2_hi, d2_lo;

  dem retiming (
    .clk, .rst_n, .q1_hi, .q1_lo, .q2_hi, .q2_lo,
    .a_hi, .a_lo, .b_hi, .b_lo, .e_hi, .e_lo, .c_hi, .c_lo,
    .d1_hi, .d1_lo, .d2_hi, .d2_lo
  );

  smash_out output_logic (.clk, .rst_n, .d1_hi, .d1_lo, .d2_hi, .d2_lo, .d1, .d2, .y, .ovf);

endmodule
