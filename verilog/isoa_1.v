// isoa_1 -- isolation cell, clamp to 0 (AND type): X = A & !SLEEP, powered
// from the always-on supply VPWRA.  While SLEEP is high X is 0 whatever A
// does (A comes from the switched domain and floats while VPWR is off).
`timescale 1ns/1ps
module isoa_1 (input A, input SLEEP, input VPWRA, output X);
  assign X = A & !SLEEP;
endmodule
