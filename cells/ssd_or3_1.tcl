source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_or3_1 ssd A|B|C
