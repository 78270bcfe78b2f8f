// ssd_or3_1 -- proposed small-swing domino OR3, PMOS bodies tied to source.
// PRE and X swing 0 .. V_REF - Vthn.  CLK low: X = 0; CLK high: X = A | B | C.
`timescale 1ns/1ps
module ssd_or3_1 (input A, input B, input C, input CLK, input V_REF, output X);
  assign X = CLK & (A | B | C);
endmodule
