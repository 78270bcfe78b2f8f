// The resizer's test netlist (checks/libresize.tcl): a V_REF generator,
// ssd_clkdly_1 delaying the clock of the second domino stage, rjb_and2_1
// and ssd_and2_1 evaluating (each has same-function twins in the library),
// ssd_rcv_1 restoring the reduced swing into an hd flop, and hd buffers
// that remove_buffers may take out.  The clock (2 ns in the test) is
// tight, so repair_timing looks for faster cells.
module resize_guard (clk, a, b, q);
  input clk, a, b;
  output q;
  wire vref, clkd, a1, a2, b1, x1, x2, xf, q0;
  ssd_vref_n0 g0 (.V_REF(vref));
  sky130_fd_sc_hd__buf_1 ba1 (.A(a), .X(a1));
  sky130_fd_sc_hd__buf_1 ba2 (.A(a1), .X(a2));
  sky130_fd_sc_hd__buf_1 bb1 (.A(b), .X(b1));
  ssd_clkdly_1 d0 (.CLK(clk), .CLKD(clkd));
  rjb_and2_1 u1 (.A(a2), .B(b1), .CLK(clk), .V_REF(vref), .X(x1));
  ssd_and2_1 u2 (.A(x1), .B(b1), .CLK(clkd), .V_REF(vref), .X(x2));
  ssd_rcv_1 r0 (.A(x2), .V_REF(vref), .X(xf));
  sky130_fd_sc_hd__dfxtp_1 f0 (.CLK(clk), .D(xf), .Q(q0));
  sky130_fd_sc_hd__buf_1 bq (.A(q0), .X(q));
endmodule
