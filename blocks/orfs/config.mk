# newswing in OpenROAD-flow-scripts: nw_demo (src/nw_demo.v) on sky130hd
# with the newswing library beside sky130_fd_sc_hd.
#
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/blocks/orfs/config.mk WORK_HOME=$PWD/build/orfs
#
# For your own design: copy this file, change DESIGN_NAME, VERILOG_FILES and
# SDC_FILE (or give a netlist in SYNTH_NETLIST_FILES), keep the rest.
# blocks/README.md ("newswing in ORFS") says why each line is there.
export PLATFORM         = sky130hd
export DESIGN_NAME      = nw_demo
export DESIGN_NICKNAME  = nw_demo

# where the library is: NW_ROOT (this repository), its Liberty, LEFs, GDS
NW_ORFS    := $(abspath $(dir $(DESIGN_CONFIG)))
NW_ROOT    ?= $(abspath $(NW_ORFS)/../..)
NW_LIB     ?= $(NW_ROOT)/lib/newswing__tt_025C_1v80.lib
NW_LEF_DIR ?= $(NW_ROOT)/lef
NW_GDS_DIR ?= $(NW_ROOT)/build/gds
NW_CELLS   := $(sort $(basename $(notdir $(wildcard $(NW_LEF_DIR)/*.lef))))
export NW_ROOT NW_LIB

export VERILOG_FILES ?= $(NW_ORFS)/src/nw_demo.v
export SDC_FILE      ?= $(NW_ORFS)/constraint.sdc

# the library: the site nw_dbl first, then the cells
export ADDITIONAL_LEFS  = $(NW_ROOT)/lef/newswing.tlef $(foreach c,$(NW_CELLS),$(NW_LEF_DIR)/$(c).lef)
export ADDITIONAL_LIBS  = $(NW_LIB)
export ADDITIONAL_GDS   = $(foreach c,$(NW_CELLS),$(NW_GDS_DIR)/$(c).gds)
# double rows beside the hd rows (OpenROAD makes them where the rails read
# VGND-VPWR-VGND)
export ADDITIONAL_SITES = nw_dbl
# never chosen by synthesis or the resizer: you instantiate them
export DONT_USE_CELLS  += $(NW_CELLS)

# hooks (blocks/orfs/*.tcl, on blocks/flow/nw_openroad.tcl)
#  - supplies connected, then dont_touch on the newswing instances, V_REF
#    nets and the other non-clock nets on their pins (before the floorplan
#    step's buffer removal and repair_timing)
export PRE_FLOORPLAN_TCL = $(NW_ORFS)/pre_floorplan.tcl
#  - taps and the power grid with the double rows hidden (the rail trap)
export TAPCELL_TCL       = $(NW_ORFS)/tapcell.tcl
export PDN_TCL           = $(NW_ORFS)/pdn.tcl
export POST_PDN_TCL      = $(NW_ORFS)/post_pdn.tcl
#  - CTS may connect the domino CLK pins (ODB-0370 otherwise)
export PRE_CTS_TCL       = $(NW_ORFS)/pre_cts.tcl
# pin swapping disconnects pins of dont_touch nets (ODB-0372)
export SKIP_PIN_SWAP     = 1
# CTS takes ssd_clkdly_1's CLK for a macro sink and, by default, delays the
# rest of the tree to match its insertion delay: that eats the delayed
# clock's margin (sum half's CON setup -0.15 ns here; +0.10 ns without)
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export TNS_END_PERCENT   = 100
