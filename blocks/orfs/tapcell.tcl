# ORFS TAPCELL_TCL: hd taps in the hd rows only (the double rows hidden).
source $::env(NW_ROOT)/blocks/flow/nw_openroad.tcl
nw::hidden {
    tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
}
