source $env(NW_ROOT)/tech/domino.tcl
nw::domino dom_ao21_1 dom (A1&A2)|B1
