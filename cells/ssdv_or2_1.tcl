source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssdv_or2_1 ssdv A|B
