// rdfrtp_1 -- retention D flip-flop: Q takes D on the rising edge of CLK;
// RESET_B low clears Q at once (asynchronous, as sky130_fd_sc_hd__dfrtp).
// SAVE high copies Q into the balloon latch (on the always-on supply VPWRA);
// RESTORE high copies the balloon latch back into Q.  The balloon keeps its
// value while the gated supply VPWR is off; the model has no supplies (the
// simulation check runs the sleep cycle on the extracted cell).  Required
// sequence: schematics/rdfrtp_1.spice.
`timescale 1ns/1ps
module rdfrtp_1 (input CLK, input D, input RESET_B, input SAVE, input RESTORE,
                 input VPWRA, output Q);
  reg q, balloon;
  always @(posedge CLK or negedge RESET_B or posedge RESTORE)
    if (!RESET_B)     q <= 1'b0;
    else if (RESTORE) q <= balloon;
    else              q <= D;
  always @(posedge SAVE) balloon <= q;
  assign Q = q;
endmodule
