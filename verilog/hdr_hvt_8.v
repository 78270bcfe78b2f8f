// hdr_hvt_8 -- power-switch header: pfet_01v8_hvt devices from the always-on
// supply VPWRA to the cell's VPWR rail, which becomes the switched (virtual)
// supply of the gated domain.  SLEEP high switches the header off (SLEEP
// drives the PMOS gates directly).  No logic: the simulation check states
// and measures its on-resistance and off-leakage instead.
`timescale 1ns/1ps
module hdr_hvt_8 (input SLEEP, input VPWRA);
endmodule
