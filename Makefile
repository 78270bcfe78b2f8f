# newswing -- double-height reduced-swing domino cells for SKY130.
#
#   make                 build every cell, view and report
#   make test            run every check (and prove each check catches its
#                        damaged copy); prints "N passed, N failed"
#   make cell  CELL=x    one cell's views (build/mag, build/gds, build/lef)
#   make drc   CELL=x    Magic drc(full) + KLayout deck, cell between hd taps
#   make lvs   CELL=x    netgen LVS against schematics/x.spice
#   make sim   CELL=x    extracted ngspice check at tt and ss
#   make lefchk CELL=x   LEF against layout
#
# Folders: tech/ (template) -> cells/, schematics/, verilog/ (sources)
#          -> checks/ -> char/ -> blocks/ -> reports/

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
export NW_ROOT  := $(CURDIR)
export NW_BUILD := $(CURDIR)/build
B          := build

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# every cell is cells/<cell>.tcl (build.tcl is the driver)
CELLS   := $(sort $(filter-out build,$(basename $(notdir $(wildcard cells/*.tcl)))))
CORNERS := tt_025C_1v80 ss_100C_1v80

ifdef CELL
ifeq ($(filter $(CELL),$(CELLS)),)
$(error no cell "$(CELL)": the cells are $(CELLS))
endif
endif

.PHONY: all setup cell drc lvs sim lefchk views test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: setup views

setup: $(B)/.tools-ok
$(B)/.tools-ok: scripts/check_tools.sh
	@scripts/check_tools.sh
	@mkdir -p $(B) && touch $@

views: $(foreach c,$(CELLS),$(B)/mag/$(c).mag)

# --- one cell ---------------------------------------------------------------
$(B)/mag/%.mag: cells/%.tcl $(B)/sch/%.spice tech/template.tcl cells/build.tcl checks/lib.tcl | setup
	@mkdir -p $(B)/log
	@CELL=$* NW_SCHEM=$(B)/sch/$*.spice $(MAGIC) cells/build.tcl > $(B)/log/$*.build.log 2>&1 \
	  || { grep -h newswing $(B)/log/$*.build.log >&2; exit 1; }
	@test -f $@ || { echo "newswing: building $* wrote no $@ (see $(B)/log/$*.build.log)" >&2; exit 1; }
	@echo "built $*"

# the ssdv_ schematic is the ssd_ one with every PMOS body moved to VPB
$(B)/sch/ssdv_%.spice: schematics/ssd_%.spice scripts/ssdv_schematic.tcl
	@mkdir -p $(@D)
	@tclsh scripts/ssdv_schematic.tcl $< $@
$(B)/sch/%.spice: schematics/%.spice
	@mkdir -p $(@D) && cp $< $@

cell: $(B)/mag/$(CELL).mag

clean:
	rm -rf $(B)

# --- checks, one cell -------------------------------------------------------
# Each check writes its result file; the recipe fails when the check fails.
$(B)/drc/%.magic.rpt: $(B)/mag/%.mag checks/drc_magic.tcl checks/lib.tcl
	@mkdir -p $(@D) $(B)/log
	@CELL=$* $(MAGIC) checks/drc_magic.tcl > $(B)/log/$*.drc_magic.log 2>&1; rc=$$?; \
	  grep -h "newswing" $(B)/log/$*.drc_magic.log >&2; \
	  test -f $@ || { echo "newswing: Magic DRC of $* wrote no report" >&2; exit 1; }; \
	  grep -q "^total 0$$" $@ || { rm -f $@.ok; exit 1; }
$(B)/drc/%.tapped.gds: $(B)/drc/%.magic.rpt ;
$(B)/drc/%.klayout.txt: $(B)/drc/%.magic.rpt checks/drc_klayout.sh
	@checks/drc_klayout.sh $(B)/drc/$*__tapped.gds $*__tapped $(B)/drc/$*.klayout.lyrdb

$(B)/ext/%.lvs.spice: $(B)/mag/%.mag checks/extract.tcl
	@mkdir -p $(@D) $(B)/log
	@CELL=$* $(MAGIC) checks/extract.tcl > $(B)/log/$*.extract.log 2>&1 || { grep -h newswing $(B)/log/$*.extract.log >&2; exit 1; }
	@test -f $@ || { echo "newswing: extraction of $* wrote no netlist" >&2; exit 1; }
$(B)/ext/%.pex.spice: $(B)/ext/%.lvs.spice ;

$(B)/lvs/%.rpt: $(B)/ext/%.lvs.spice $(B)/sch/%.spice checks/lvs.sh
	@mkdir -p $(@D)
	@checks/lvs.sh $(B)/ext/$*.lvs.spice $(B)/sch/$*.spice $* $@.tmp && mv $@.tmp $@

drc: $(B)/drc/$(CELL).klayout.txt
lvs: $(B)/lvs/$(CELL).rpt

# MOSFET-only model subsets (build/models/<corner>.spice)
MODELS := $(B)/models/tt.spice
$(MODELS): char/models.tcl | setup
	@tclsh char/models.tcl $(B)/models
models: $(MODELS)
