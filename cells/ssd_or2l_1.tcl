source $env(NW_ROOT)/tech/domino.tcl
nw::domino ssd_or2l_1 ssd A|B
