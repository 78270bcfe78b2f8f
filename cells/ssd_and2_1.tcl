source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_and2_1 ssd A&B
