# ORFS POST_PDN_TCL: the double rows back after pdngen (pdn.tcl hid them).
source $::env(NW_ROOT)/blocks/flow/nw_openroad.tcl
if {![info exists ::nw_saved_rows] || ![llength $::nw_saved_rows]} {
    error "newswing: no double rows to restore (PDN_TCL must be blocks/orfs/pdn.tcl)"
}
nw::restore_rows $::nw_saved_rows
