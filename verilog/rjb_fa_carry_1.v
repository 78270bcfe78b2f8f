// rjb_fa_carry_1 -- Rjoub small-swing domino full-adder carry half (output-only
// clamp).  CO high is V_REF - Vthn; CON (the precharge node) swings full.
// CLK low: CO = 0, CON = 1.  CLK high: CO = majority (A, B, CI), CON = ~CO.
`timescale 1ns/1ps
module rjb_fa_carry_1 (input A, input B, input CI, input CLK, input V_REF, output CO, output CON);
  assign CO  = CLK & ((A & B) | (CI & (A | B)));
  assign CON = ~CO;
endmodule
