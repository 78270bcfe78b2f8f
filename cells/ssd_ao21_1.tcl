source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_ao21_1 ssd (A1&A2)|B1
