source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_and2_2 ssd A&B
