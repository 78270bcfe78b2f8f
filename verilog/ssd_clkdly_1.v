// ssd_clkdly_1 -- delayed evaluation clock for the next domino stage.
// CLKD = CLK with its rising edge delayed (stated in the schematic header,
// "@delay") and its falling edge following CLK after a short gate delay; the
// model carries no delay: CLKD equals CLK at the end of each phase.
`timescale 1ns/1ps
module ssd_clkdly_1 (input CLK, output CLKD);
  assign CLKD = CLK;
endmodule
