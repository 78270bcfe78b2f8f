# newswing -- double-height reduced-swing domino cells for SKY130.
#
#   make                  build every cell, view and report
#   make test             run every check on every cell, prove each check
#                         catches its damaged copy; ends "N passed, N failed"
#   make cell   CELL=x    one cell's views (build/mag, build/gds, build/lef)
#   make drc    CELL=x    Magic drc(full) + KLayout deck, cell between hd taps
#   make lvs    CELL=x    netgen LVS against the cell's hand-written schematic
#   make sim    CELL=x    extracted-netlist ngspice check at tt and ss
#   make lefchk CELL=x    LEF against template and layout
#   make abut             abutment array of all cells, both DRC decks
#
# Flow: tech/template.tcl -> cells/<cell>.tcl + schematics/ + verilog/
#       -> checks/ -> char/ -> blocks/ -> reports/

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
# one thread per tool run: make -j gives the parallelism (ngspice's OpenMP
# threads otherwise spin against each other on a small machine)
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE
export NW_ROOT  := $(CURDIR)
export NW_BUILD := $(CURDIR)/build
B          := build

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# every cell is cells/<cell>.tcl (build.tcl is the driver)
CELLS   := $(sort $(filter-out build,$(basename $(notdir $(wildcard cells/*.tcl)))))
CORNERS := tt_025C_1v80 ss_100C_1v80
REC     := scripts/record.sh

ifdef CELL
ifeq ($(filter $(CELL),$(CELLS)),)
$(error no cell "$(CELL)": the cells are $(CELLS))
endif
endif

.PHONY: all setup cell drc lvs sim lefchk abut smoke views lefs libs corners datasheets test tests clean reports
.DELETE_ON_ERROR:
.SECONDARY:

# views and the committed LEFs first, then the checks the reports read
all: setup
	@$(MAKE) --no-print-directory views lefs
	@$(MAKE) --no-print-directory libs
	@$(MAKE) --no-print-directory reports datasheets

setup: $(B)/.tools-ok
$(B)/.tools-ok: scripts/check_tools.sh
	@scripts/check_tools.sh
	@mkdir -p $(B)/log && touch $@

views: $(foreach c,$(CELLS),$(B)/mag/$(c).mag)

# --- one cell's views ---------------------------------------------------------
$(B)/mag/%.mag: cells/%.tcl $(wildcard cells/parts/*.tcl) $(B)/sch/%.spice tech/template.tcl cells/build.tcl checks/lib.tcl | setup
	@CELL=$* NW_SCHEM=$(B)/sch/$*.spice $(MAGIC) cells/build.tcl > $(B)/log/$*.build.log 2>&1 \
	  || { grep -h newswing $(B)/log/$*.build.log >&2; rm -f $@; exit 1; }
	@test -f $(B)/gds/$*.gds -a -f $(B)/lef/$*.lef || { echo "newswing: building $* wrote no views (see $(B)/log/$*.build.log)" >&2; rm -f $@; exit 1; }
	@echo "built $*"
$(B)/gds/%.gds $(B)/lef/%.lef: $(B)/mag/%.mag ;

# a cell's schematic: schematics/<cell>.spice; an ssdv_ cell without one of
# its own takes the ssd_ schematic with every PMOS body moved to VPB
HAND_SCH := $(patsubst schematics/%.spice,%,$(wildcard schematics/*.spice))
$(foreach c,$(HAND_SCH),$(B)/sch/$(c).spice): $(B)/sch/%.spice: schematics/%.spice
	@mkdir -p $(@D) && cp $< $@
$(B)/sch/ssdv_%.spice: schematics/ssd_%.spice scripts/ssdv_schematic.tcl
	@mkdir -p $(@D)
	@tclsh scripts/ssdv_schematic.tcl $< $@

$(B)/ext/%.lvs.spice: $(B)/mag/%.mag checks/extract.tcl
	@CELL=$* $(MAGIC) checks/extract.tcl > $(B)/log/$*.extract.log 2>&1 || { grep -h newswing $(B)/log/$*.extract.log >&2; exit 1; }
	@test -f $@ -a -f $(B)/ext/$*.pex.spice || { echo "newswing: extraction of $* wrote no netlist" >&2; exit 1; }
$(B)/ext/%.pex.spice: $(B)/ext/%.lvs.spice ;

MODELS := $(B)/models/tt.spice
$(MODELS): char/models.tcl | setup
	@tclsh char/models.tcl $(B)/models

# committed views: lef/ (tech LEF + one LEF per cell)
lefs: lef/newswing.tlef $(foreach c,$(CELLS),lef/$(c).lef)
lef/newswing.tlef: scripts/techlef.tcl tech/template.tcl
	@tclsh scripts/techlef.tcl $@
lef/%.lef: $(B)/lef/%.lef
	@cp $< $@

# --- Liberty: our own characterizer (char/lib) on each extracted cell -------
# one results file per cell and corner (build/char/<corner>/<cell>.res.tcl),
# merged into build/lib/newswing__<corner>.lib; lib/ holds the committed copy
LIBNAME      := newswing
MORE_CORNERS := ff_n40C_1v80 tt_n40C_1v80 tt_125C_1v80 ss_n40C_1v80 ss_125C_1v80
CHAR_SRC     := char/lib/characterize.tcl checks/simlib.tcl
define CHARRULE
$(B)/char/$(1)/%.res.tcl: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v $(B)/lef/%.lef $(CHAR_SRC) $(MODELS)
	@mkdir -p $(B)/char/$(1) && tclsh char/lib/characterize.tcl -jobs 1 -cell $(1) $$@ $$* > $(B)/log/$$*.char.$(1).log 2>&1 \
	  || { tail -n 3 $(B)/log/$$*.char.$(1).log >&2; echo "newswing: characterizing $$* at $(1) failed" >&2; rm -f $$@; exit 1; }
$(B)/lib/$(LIBNAME)__$(1).lib: $(foreach c,$(CELLS),$(B)/char/$(1)/$(c).res.tcl)
	@tclsh char/lib/characterize.tcl -merge $(1) $$@ $$^ > /dev/null
endef
$(foreach k,$(CORNERS) $(MORE_CORNERS),$(eval $(call CHARRULE,$(k))))
lib/%.lib: $(B)/lib/%.lib
	@mkdir -p lib && cp $< $@ && echo "wrote $@"
libs:    $(foreach k,$(CORNERS),lib/$(LIBNAME)__$(k).lib)
corners: $(foreach k,$(MORE_CORNERS),lib/$(LIBNAME)__$(k).lib)

# --- checks: one result file per check and cell (build/tests/<id>.res) --------
T := $(B)/tests
$(T)/drc_magic.%.res: $(B)/mag/%.mag checks/drc_magic.tcl checks/lib.tcl checks/run.sh
	@$(REC) drc_magic.$* checks/run.sh drc_magic $*
$(T)/drc_klayout.%.res: $(T)/drc_magic.%.res checks/drc_klayout.sh
	@$(REC) drc_klayout.$* checks/run.sh drc_klayout $*
$(T)/lvs.%.res: $(B)/ext/%.lvs.spice $(B)/sch/%.spice checks/lvs.sh
	@$(REC) lvs.$* checks/run.sh lvs $*
$(T)/lefchk.%.res: $(B)/mag/%.mag checks/lefchk.tcl checks/pinshape.py
	@$(REC) lefchk.$* checks/run.sh lefchk $*
$(T)/lef_committed.%.res: $(B)/lef/%.lef
	@$(REC) lef_committed.$* checks/run.sh lef_committed $*
define SIMRULE
$(T)/sim_$(1).%.res: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/sim.tcl checks/simlib.tcl $(MODELS)
	@$(REC) sim_$(1).$$* checks/run.sh sim $$* $(1)
endef
$(foreach c,$(CORNERS),$(eval $(call SIMRULE,$(c))))

# one arc of each cell re-simulated independently against the regenerated
# Liberty (which lib_committed.<corner> requires to equal the committed one)
define ARCRULE
$(T)/libarc_$(1).%.res: $(B)/lib/$(LIBNAME)__$(1).lib $(B)/ext/%.pex.spice checks/libarc.tcl char/lib/libparse.tcl checks/simlib.tcl $(MODELS)
	@$$(REC) libarc_$(1).$$* tclsh checks/libarc.tcl $$* $(1) $(B)/lib/$(LIBNAME)__$(1).lib
endef
$(foreach c,$(CORNERS),$(eval $(call ARCRULE,$(c))))

# cells without logic (the V_REF generators, "@vref" in their schematic) get
# a DC test instead of the logic simulation
VREF_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -ls '^\*\s*@vref' schematics/$(c).spice 2>/dev/null),$(c)))
$(T)/vref_dc.%.res: $(B)/ext/%.pex.spice $(B)/sch/%.spice checks/vref.tcl checks/simlib.tcl $(MODELS)
	@$(REC) vref_dc.$* checks/run.sh vref_dc $*
CELL_CHECKS = drc_magic drc_klayout lvs lefchk lef_committed $(foreach c,$(CORNERS),libarc_$(c))
SIM_CHECKS  = $(if $(filter $(1),$(VREF_CELLS)),vref_dc,$(foreach c,$(CORNERS),sim_$(c)))
cell_res = $(foreach k,$(CELL_CHECKS) $(call SIM_CHECKS,$(1)),$(T)/$(k).$(1).res)

# abutment array of every cell
$(T)/abut_magic.res: $(foreach c,$(CELLS),$(B)/mag/$(c).mag) checks/abut.tcl
	@$(REC) abut_magic env CELLS="$(CELLS)" $(MAGIC) checks/abut.tcl
$(T)/abut_klayout.res: $(T)/abut_magic.res
	@$(REC) abut_klayout checks/drc_klayout.sh $(B)/drc/abut.gds abut $(B)/drc/abut.klayout.lyrdb
$(T)/techlef_committed.res: scripts/techlef.tcl tech/template.tcl
	@$(REC) techlef_committed bash -c 'tclsh scripts/techlef.tcl $(B)/newswing.tlef && diff -u lef/newswing.tlef $(B)/newswing.tlef'

# no cell is a kit cell: KLayout XOR of diff, poly and met1
$(T)/kit_xor.res: $(foreach c,$(CELLS),$(B)/mag/$(c).mag) checks/kitxor.py
	@$(REC) kit_xor python3 checks/kitxor.py $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(foreach c,$(CELLS),$(B)/gds/$(c).gds)

LIB_TESTS := abut_magic abut_klayout techlef_committed kit_xor

# the committed Liberty equals the regenerated one; OpenSTA reads it cleanly
define LIBTESTS
$(T)/lib_committed.$(1).res: $(B)/lib/$(LIBNAME)__$(1).lib
	@$$(REC) lib_committed.$(1) bash -c '[ -f lib/$(LIBNAME)__$(1).lib ] || { echo "lib/$(LIBNAME)__$(1).lib is not committed"; exit 1; }; diff -u lib/$(LIBNAME)__$(1).lib $$<'
$(T)/sta_read.$(1).res: $(B)/lib/$(LIBNAME)__$(1).lib checks/sta_read.sh checks/sta_read.tcl
	@$$(REC) sta_read.$(1) checks/sta_read.sh $(B)/lib/$(LIBNAME)__$(1).lib
$(T)/sta_chain.$(1).res: $(B)/lib/$(LIBNAME)__$(1).lib checks/sta_chain.sh checks/sta_chain.tcl tests/cases/domino_chain.v
	@$$(REC) sta_chain.$(1) checks/sta_chain.sh $(B)/lib/$(LIBNAME)__$(1).lib
endef
$(foreach c,$(CORNERS),$(eval $(call LIBTESTS,$(c))))
LIB_TESTS += $(foreach c,$(CORNERS),lib_committed.$(c) sta_read.$(c) sta_chain.$(c))

# smoke block: every cell placed and routed beside hd cells (blocks/smoke)
SMOKE_SRC := $(wildcard blocks/smoke/*.tcl) blocks/smoke/run.sh
$(T)/smoke_pnr.res: $(foreach c,$(CELLS),$(B)/mag/$(c).mag $(B)/sch/$(c).spice) lef/newswing.tlef $(SMOKE_SRC)
	@$(REC) smoke_pnr blocks/smoke/run.sh netlist pnr gds
$(T)/smoke_drc.res: $(T)/smoke_pnr.res
	@$(REC) smoke_drc blocks/smoke/run.sh drc
$(T)/smoke_lvs.res: $(T)/smoke_pnr.res
	@$(REC) smoke_lvs blocks/smoke/run.sh lvs
$(T)/smoke_rails.res: $(T)/smoke_pnr.res
	@$(REC) smoke_rails blocks/smoke/run.sh rails
LIB_TESTS += smoke_pnr smoke_drc smoke_lvs smoke_rails
smoke: ; @$(MAKE) --no-print-directory -s $(foreach t,pnr drc lvs rails,$(T)/smoke_$(t).res); scripts/summary.sh $(foreach t,pnr drc lvs rails,smoke_$(t))

# damaged copies (tests/cases): each must be caught by the check meant for it
include tests/cases/cases.mk

ALL_RES := $(foreach c,$(CELLS),$(call cell_res,$(c))) $(foreach t,$(LIB_TESTS) $(DAMAGE_TESTS),$(T)/$(t).res)

# make test: every result, then the verdict (missing results count as failed)
test:
	@rm -rf $(T); mkdir -p $(T)
	@$(MAKE) --no-print-directory -k tests || true
	@scripts/summary.sh $(patsubst $(T)/%.res,%,$(ALL_RES))
tests: $(ALL_RES)

# --- single-cell user targets (fail when the check fails) ---------------------
cell: $(B)/mag/$(CELL).mag
drc lvs sim lefchk: | setup
drc:    ; @$(MAKE) --no-print-directory -s $(T)/drc_magic.$(CELL).res $(T)/drc_klayout.$(CELL).res; scripts/summary.sh drc_magic.$(CELL) drc_klayout.$(CELL)
lvs:    ; @$(MAKE) --no-print-directory -s $(T)/lvs.$(CELL).res; scripts/summary.sh lvs.$(CELL)
sim:    ; @$(MAKE) --no-print-directory -s $(foreach k,$(call SIM_CHECKS,$(CELL)),$(T)/$(k).$(CELL).res); scripts/summary.sh $(foreach k,$(call SIM_CHECKS,$(CELL)),$(k).$(CELL))
lefchk: ; @$(MAKE) --no-print-directory -s $(T)/lefchk.$(CELL).res; scripts/summary.sh lefchk.$(CELL)
abut:   ; @$(MAKE) --no-print-directory -s $(T)/abut_magic.res $(T)/abut_klayout.res; scripts/summary.sh abut_magic abut_klayout

# --- benches -------------------------------------------------------------------
# n = 1 (V_REF one diode drop below VDD): reported, not required
N1_SIMS := $(foreach c,$(filter-out $(VREF_CELLS),$(CELLS)),$(foreach k,$(CORNERS),$(B)/sim/$(c).$(k).n1.txt))
define N1RULE
$(B)/sim/%.$(1).n1.txt: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/sim.tcl checks/simlib.tcl $(MODELS)
	@tclsh checks/sim.tcl $$* $(1) 1 > /dev/null 2>&1; test -f $$@ || { echo "newswing: n=1 bench of $$* at $(1) wrote nothing" >&2; exit 1; }
endef
$(foreach k,$(CORNERS),$(eval $(call N1RULE,$(k))))

# the n sweep (reports/n_sweep.md): chains of extracted cells, n = 0, 1, 2
NSWEEP_CELLS := ssd_and2_1 ssdv_and2_1 rjb_and2_1 ssd_rcv_1
reports/n_sweep.md: char/nsweep.tcl checks/simlib.tcl $(MODELS) \
    $(foreach c,$(NSWEEP_CELLS),$(B)/ext/$(c).pex.spice) \
    $(foreach c,ssd_clkdly_1 ssd_vref_n1,$(B)/sch/$(c).spice $(if $(filter $(c),$(CELLS)),$(B)/ext/$(c).pex.spice))
	@tclsh char/nsweep.tcl
	@echo "wrote $@"

# --- reports -------------------------------------------------------------------
reports: reports/signoff.md reports/n_sweep.md reports/vs_hd.md

# our AND2 and full-adder halves against the kit's static cells, one bench
VSHD_CELLS := dom_and2_1 rjb_and2_1 ssd_and2_1 ssdv_and2_1 ssd_clkdly_1 \
              $(foreach f,dom rjb ssd ssdv,$(f)_fa_carry_1 $(f)_fa_sum_1)
reports/vs_hd.md: char/vs_hd.tcl checks/simlib.tcl $(MODELS) $(foreach c,$(VSHD_CELLS),$(B)/ext/$(c).pex.spice $(B)/lef/$(c).lef)
	@tclsh char/vs_hd.tcl $@

# one datasheet per cell from the shipped Liberty and the sign-off results
DS_LIBS := $(foreach k,$(CORNERS),lib/$(LIBNAME)__$(k).lib)
datasheets: tests $(DS_LIBS) scripts/datasheet.tcl
	@mkdir -p datasheets
	@for c in $(CELLS); do tclsh scripts/datasheet.tcl $$c datasheets/$$c.md $(DS_LIBS) || exit 1; done
	@echo "wrote datasheets/ ($(words $(CELLS)) cells)"
reports/signoff.md: tests $(N1_SIMS)
	@tclsh scripts/signoff_report.tcl $(CELLS) > $@.tmp && mv $@.tmp $@
	@echo "wrote $@"

clean:
	rm -rf $(B)
