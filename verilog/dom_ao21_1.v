// dom_ao21_1 -- plain domino AND-OR (a21o style).  CLK low: precharge, X = 0.
// CLK high: evaluate, X = (A1 & A2) | B1 (inputs must be stable while CLK is high).
`timescale 1ns/1ps
module dom_ao21_1 (input A1, input A2, input B1, input CLK, output X);
  assign X = CLK & ((A1 & A2) | B1);
endmodule
