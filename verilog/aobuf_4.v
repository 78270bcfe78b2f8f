// aobuf_4 -- always-on buffer, drive 4: X = A, powered from the always-on
// supply VPWRA (not from the cell's VPWR rail, which in a gated domain is
// the switched supply), so X keeps its level while VPWR is off.
`timescale 1ns/1ps
module aobuf_4 (input A, input VPWRA, output X);
  assign X = A;
endmodule
