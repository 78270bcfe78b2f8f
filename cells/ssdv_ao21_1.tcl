source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssdv_ao21_1 ssdv (A1&A2)|B1
