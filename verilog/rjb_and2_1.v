// rjb_and2_1 -- Rjoub small-swing domino AND2 (output-only clamp).
// X high is V_REF - Vthn, not VPWR.  CLK low: X = 0; CLK high: X = A & B.
`timescale 1ns/1ps
module rjb_and2_1 (input A, input B, input CLK, input V_REF, output X);
  assign X = CLK & A & B;
endmodule
