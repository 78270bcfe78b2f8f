// ssd_rcv_1 -- reduced-swing to full-swing receiver.  X = A at full swing.
`timescale 1ns/1ps
module ssd_rcv_1 (input A, input V_REF, output X);
  assign X = A;
endmodule
