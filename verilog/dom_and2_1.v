// dom_and2_1 -- plain domino AND2.  CLK low: precharge, X = 0.
// CLK high: evaluate, X = A & B (inputs must be stable while CLK is high).
`timescale 1ns/1ps
module dom_and2_1 (input A, input B, input CLK, output X);
  assign X = CLK & A & B;
endmodule
