// A chain of domino stages for the OpenSTA check (checks/sta_chain.tcl):
// stage 1 evaluates on CLK, stage 2 on the delayed clock of ssd_clkdly_1,
// then a receiver to full swing; and a full adder, whose sum half takes the
// carry half's precharge node CON on the delayed clock.  V_REF is a supply
// (a pg_pin of the Liberty cells) and is not a logic connection here.
module domino_chain (input clk, input a, input b, input c, input ci, output y, output s, output co);
  wire n1, n2, clkd;
  ssd_clkdly_1   d1 (.CLK(clk), .CLKD(clkd));
  ssd_and2_1     u1 (.A(a), .B(b), .CLK(clk), .X(n1));
  ssd_and2_1     u2 (.A(n1), .B(c), .CLK(clkd), .X(n2));
  ssd_rcv_1      r1 (.A(n2), .X(y));
  wire con;
  ssd_fa_carry_1 fc (.A(a), .B(b), .CI(ci), .CLK(clk), .CO(co), .CON(con));
  ssd_fa_sum_1   fs (.A(a), .B(b), .CI(ci), .CON(con), .CLK(clkd), .S(s));
endmodule
