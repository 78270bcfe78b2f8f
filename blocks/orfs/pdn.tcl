# ORFS PDN_TCL: the sky130hd grid (met1 followpins, met4 and met5 straps)
# with the double rows hidden while pdngen (run by ORFS right after this
# file) lays the followpins: else they follow the double rows too and put
# VDD on every second VSS rail.  post_pdn.tcl restores the rows.
source $::env(NW_ROOT)/blocks/flow/nw_openroad.tcl
set ::nw_saved_rows [nw::hide_dbl_rows]
nw::supply_signal_nets
suppress_message ODB 383
nw::connect_supplies VDD VSS
unsuppress_message ODB 383
nw::pdn_grid 27.14 13.57 VDD VSS {27.2 13.6}
