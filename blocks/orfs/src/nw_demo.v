// nw_demo: a 4-bit carry-save adder row (four 3:2 compressors) whose full
// adders are newswing domino cells -- ssd_fa_carry_1 evaluating on clk,
// ssd_fa_sum_1 on the delayed clock of ssd_clkdly_1 taking the carry half's
// CON -- brought back to full swing by receivers (ssd_rcv_1, and ssd_rcv_4
// for the top carry), among sky130_fd_sc_hd logic that Yosys maps from the
// RTL (the registers, the output parity).  V_REF is an ordinary signal: one
// ssd_vref_n0 generator drives every V_REF input (44 clamp gates, within
// its 48).  The domino stages evaluate while clk is high; the falling edge
// takes their results.
module nw_demo (input clk, input [3:0] a, input [3:0] b, input [3:0] c,
                output reg [3:0] s, output reg [3:0] co, output reg par);
  reg [3:0] ra, rb, rc;
  always @(posedge clk) begin ra <= a; rb <= b; rc <= c; end

  wire vref, clkd;
  ssd_vref_n0  u_vref (.V_REF(vref));
  ssd_clkdly_1 u_dly  (.CLK(clk), .CLKD(clkd));

  wire [3:0] con, sr, cr, sf, cf;   // sr, cr reduced swing; sf, cf full swing
  genvar i;
  generate for (i = 0; i < 4; i = i + 1) begin : g_bit
    ssd_fa_carry_1 u_c (.A(ra[i]), .B(rb[i]), .CI(rc[i]), .CLK(clk), .V_REF(vref), .CO(cr[i]), .CON(con[i]));
    ssd_fa_sum_1   u_s (.A(ra[i]), .B(rb[i]), .CI(rc[i]), .CON(con[i]), .CLK(clkd), .V_REF(vref), .S(sr[i]));
    ssd_rcv_1      u_rs (.A(sr[i]), .V_REF(vref), .X(sf[i]));
    if (i == 3) begin : g_top
      ssd_rcv_4    u_rc (.A(cr[i]), .V_REF(vref), .X(cf[i]));
    end else begin : g_low
      ssd_rcv_1    u_rc (.A(cr[i]), .V_REF(vref), .X(cf[i]));
    end
  end endgenerate

  always @(negedge clk) begin
    s   <= sf;
    co  <= cf;
    par <= ^{sf, cf};
  end
endmodule
