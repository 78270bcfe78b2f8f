// ssdv_inv_rs_1 -- reordered reduced-swing inverter, PMOS body on VPWR.
// Y high is V_REF - Vthn; A may be full or reduced swing.
`timescale 1ns/1ps
module ssdv_inv_rs_1 (input A, input V_REF, output Y);
  assign Y = ~A;
endmodule
