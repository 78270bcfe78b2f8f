source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_and3_1 ssd A&B&C
