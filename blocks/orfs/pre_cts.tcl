# ORFS PRE_CTS_TCL: clock_tree_synthesis lifts the instance dont_touch of the
# clocked newswing cells while it runs (it must connect their CLK pins to
# its buffers: ODB-0370 otherwise), then restores it.
source $::env(NW_ROOT)/blocks/flow/nw_openroad.tcl
nw::wrap_cts
