// ssd_or2l_1 -- proposed small-swing domino OR2, nfet_01v8_lvt pull-down, PMOS bodies tied to source.
// PRE and X swing 0 .. V_REF - Vthn.  CLK low: X = 0; CLK high: X = A | B.
`timescale 1ns/1ps
module ssd_or2l_1 (input A, input B, input CLK, input V_REF, output X);
  assign X = CLK & (A | B);
endmodule
