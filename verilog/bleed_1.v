// bleed_1 -- rail bleeder: SLEEP high pulls the cell's VPWR rail (the
// switched supply of a gated domain) to VGND.  No logic: the simulation
// check states and measures its on-resistance and off-leakage instead.
`timescale 1ns/1ps
module bleed_1 (input SLEEP);
endmodule
