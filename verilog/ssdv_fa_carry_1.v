// ssdv_fa_carry_1 -- proposed small-swing domino full-adder carry half, PMOS
// bodies on VPWR (VPB).  CLK low: precharge, CO = 0, CON = 1 (CON is the
// precharge node, high at V_REF - Vthn).  CLK high: evaluate, CO = majority
// (A, B, CI) and CON = ~CO (reduced-swing complement; feeds ssdv_fa_sum_1).
`timescale 1ns/1ps
module ssdv_fa_carry_1 (input A, input B, input CI, input CLK, input V_REF, output CO, output CON);
  assign CO  = CLK & ((A & B) | (CI & (A | B)));
  assign CON = ~CO;
endmodule
