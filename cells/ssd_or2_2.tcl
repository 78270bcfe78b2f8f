source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_or2_2 ssd A|B
