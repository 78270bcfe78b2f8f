// dom_fa_sum_1 -- plain domino full-adder sum half (baseline).  S is full swing.
// CLK (driven by a delayed clock, CLKD of ssd_clkdly_1) low: precharge, S = 0.
// CLK high: evaluate.  The model is the circuit: PRE pull-down
// A&B&CI | (A|B|CI)&CON.  With CON = ~(majority of A, B, CI) from the carry
// half (dom_fa_carry_1, settled before CLK rises) this is the sum A^B^CI.
`timescale 1ns/1ps
module dom_fa_sum_1 (input A, input B, input CI, input CON, input CLK, output S);
  assign S = CLK & ((A & B & CI) | ((A | B | CI) & CON));
endmodule
