source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_and4_1 ssd A&B&C&D
