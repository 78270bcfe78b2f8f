source $env(NW_ROOT)/tech/domino.tcl
nw::domino dom_and2_1 dom A&B
