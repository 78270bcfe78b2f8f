// ssd_ao21_1 -- proposed small-swing domino AND-OR (a21o style), PMOS bodies tied to source.
// PRE and X swing 0 .. V_REF - Vthn.  CLK low: X = 0; CLK high: X = (A1 & A2) | B1.
`timescale 1ns/1ps
module ssd_ao21_1 (input A1, input A2, input B1, input CLK, input V_REF, output X);
  assign X = CLK & ((A1 & A2) | B1);
endmodule
