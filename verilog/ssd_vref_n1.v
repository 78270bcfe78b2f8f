// ssd_vref_n1 -- V_REF generator, n = 1 (V_REF = VDD - 1 Vthn, see the schematic).
// No logic: an analog level for the clamp gates of the ssd_/ssdv_/rjb_ cells.
// It gets a stated DC test ("@vref" lines in schematics/ssd_vref_n1.spice)
// instead of a logic check; the model gives V_REF as a constant high.
`timescale 1ns/1ps
module ssd_vref_n1 (output V_REF);
  assign V_REF = 1'b1;
endmodule
