source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssdv_and2_1 ssdv A&B
