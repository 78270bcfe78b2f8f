// ssdv_and2_2 -- proposed small-swing domino AND2, drive 2, PMOS bodies on VPWR.
// PRE and X swing 0 .. V_REF - Vthn.  CLK low: X = 0; CLK high: X = A & B.
`timescale 1ns/1ps
module ssdv_and2_2 (input A, input B, input CLK, input V_REF, output X);
  assign X = CLK & A & B;
endmodule
