// ssd_and4_1 -- proposed small-swing domino AND4, PMOS bodies tied to source.
// PRE and X swing 0 .. V_REF - Vthn.  CLK low: X = 0; CLK high: X = A & B & C & D.
`timescale 1ns/1ps
module ssd_and4_1 (input A, input B, input C, input D, input CLK, input V_REF, output X);
  assign X = CLK & (A & B & C & D);
endmodule
