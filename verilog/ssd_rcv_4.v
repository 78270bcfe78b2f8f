// ssd_rcv_4 -- reduced-swing to full-swing receiver, drive 4.  X = A at full swing.
`timescale 1ns/1ps
module ssd_rcv_4 (input A, input V_REF, output X);
  assign X = A;
endmodule
