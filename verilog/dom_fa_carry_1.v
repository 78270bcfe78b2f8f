// dom_fa_carry_1 -- plain domino full-adder carry half (baseline).
// CLK low: precharge, CO = 0, CON = 1 (CON is the precharge node, full swing).
// CLK high: evaluate, CO = majority (A, B, CI), CON = ~CO.
`timescale 1ns/1ps
module dom_fa_carry_1 (input A, input B, input CI, input CLK, output CO, output CON);
  assign CO  = CLK & ((A & B) | (CI & (A | B)));
  assign CON = ~CO;
endmodule
