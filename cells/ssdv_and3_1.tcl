source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssdv_and3_1 ssdv A&B&C
