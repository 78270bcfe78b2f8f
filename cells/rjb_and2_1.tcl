source $env(NW_ROOT)/tech/domino.tcl
nw::domino rjb_and2_1 rjb A&B
