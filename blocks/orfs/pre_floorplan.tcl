# ORFS PRE_FLOORPLAN_TCL: supplies first (global_connect skips dont_touch
# instances, ODB-0383), then dont_touch on every newswing instance, every
# V_REF net and every other non-clock net on their pins.
source $::env(NW_ROOT)/blocks/flow/nw_openroad.tcl
nw::supply_signal_nets
nw::connect_supplies VDD VSS
nw::dont_touch
