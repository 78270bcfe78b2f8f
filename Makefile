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
# the build tree; B=<dir> gives a separate one (e.g. to run two builds at once)
B          ?= build
export NW_BUILD := $(abspath $(B))

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# every cell is cells/<cell>.tcl (build.tcl is the driver)
CELLS   := $(sort $(filter-out build,$(basename $(notdir $(wildcard cells/*.tcl)))))
# the sequential and power-gating cells ("* @pg <kind>" in their schematic)
# are simulated by checks/simseq.tcl instead of checks/sim.tcl and have no
# Liberty yet; LIB_CELLS are the cells the characterizer handles
PG_CELLS  := $(foreach c,$(CELLS),$(if $(shell grep -ls '^\*\s*@pg' schematics/$(c).spice 2>/dev/null),$(c)))
LIB_CELLS := $(filter-out $(PG_CELLS),$(CELLS))
CORNERS := tt_025C_1v80 ss_100C_1v80
# every corner the kit models that the library is signed off at: tt, ss, ff,
# sf, fs x -40 / 25 / 125 C at 1.80 V, the sign-off ss 100 C, and ss 125 C at
# 1.62 V (low-supply stress).  make test: CORNERS for every cell, and
# TEST_CORNERS for TEST_CELLS (an AND2, a full-adder half pair, the
# receivers, the inverter of each family that has one) and the domino
# chain; make corners: all of them (reports/corners.md).  TEST_CORNERS
# holds only corners where every cell signs off (make corners says which;
# the others' failures are rows of reports/gaps.md); one, for CI's hour.
ALL_CORNERS  := $(foreach p,tt ss ff sf fs,$(foreach t,n40C 025C 125C,$(p)_$(t)_1v80)) ss_100C_1v80 ss_125C_1v62
TEST_CORNERS := ff_n40C_1v80
TEST_CELLS   := ssd_and2_1 ssd_fa_sum_1 ssd_fa_carry_1 ssd_rcv_1 ssd_rcv_4 ssd_inv_rs_1 ssdv_inv_rs_1
ifneq ($(filter command line environment,$(origin CORNERS) $(origin ALL_CORNERS) $(origin TEST_CORNERS)),)
$(error the corner lists are fixed (CORNERS, ALL_CORNERS, TEST_CORNERS); one corner is CORNER=<corner> with make sim, levels, chain or corners)
endif
# CORNER=<corner>: the one corner of `make sim`, `make levels`, `make chain`
# and `make corners`; a name the kit does not model, or another goal, is refused
CORNER_GOALS := sim levels chain corners
ifdef CORNER
CORNER_ERR := $(shell echo 'source checks/simlib.tcl; sim::corner {$(CORNER)}' | PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh 2>&1)
ifneq ($(CORNER_ERR),)
$(error $(CORNER_ERR))
endif
ifneq ($(words $(CORNER)),1)
$(error CORNER= takes one corner name)
endif
ifeq ($(MAKELEVEL),0)
ifneq ($(or $(if $(MAKECMDGOALS),,all),$(filter-out $(CORNER_GOALS),$(MAKECMDGOALS))),)
$(error CORNER= is used only by make $(CORNER_GOALS), not by make $(or $(filter-out $(CORNER_GOALS),$(MAKECMDGOALS)),all))
endif
endif
endif
REC     := scripts/record.sh
# what every ngspice bench runs on
SIMLIB  := checks/simlib.tcl checks/ngspice.sh

ifdef CELL
ifeq ($(filter $(CELL),$(CELLS)),)
$(error no cell "$(CELL)": the cells are $(CELLS))
endif
endif

.PHONY: all setup cell drc lvs sim lefchk tmplchk abut views lefs libs corners levels chain datasheets test tests clean reports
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
$(B)/mag/%.mag: cells/%.tcl $(wildcard cells/parts/*.tcl) $(B)/sch/%.spice tech/template.tcl tech/domino.tcl cells/build.tcl checks/lib.tcl | setup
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
MORE_CORNERS := $(filter-out $(CORNERS),$(ALL_CORNERS))
CHAR_SRC     := char/lib/characterize.tcl $(SIMLIB)
define CHARRULE
$(B)/char/$(1)/%.res.tcl: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v $(B)/lef/%.lef $(CHAR_SRC) $(MODELS)
	@mkdir -p $(B)/char/$(1) && tclsh char/lib/characterize.tcl -jobs 1 -cell $(1) $$@ $$* > $(B)/log/$$*.char.$(1).log 2>&1 \
	  || { tail -n 3 $(B)/log/$$*.char.$(1).log >&2; echo "newswing: characterizing $$* at $(1) failed" >&2; rm -f $$@; exit 1; }
$(B)/lib/$(LIBNAME)__$(1).lib: $(foreach c,$(LIB_CELLS),$(B)/char/$(1)/$(c).res.tcl)
	@tclsh char/lib/characterize.tcl -merge $(1) $$@ $$^ > /dev/null
endef
$(foreach k,$(CORNERS) $(MORE_CORNERS),$(eval $(call CHARRULE,$(k))))
# an input whose level its driver states ("* @driver PIN CELL OUT" in the
# schematic; ssdv_ cells take the ssd_ schematic's): the characterization
# also reads the driver's schematic
drivers_of = $(shell sed -n 's/^\*[[:space:]]*@driver[[:space:]]\+[^[:space:]]\+[[:space:]]\+\([^[:space:]]\+\).*/\1/p' $(firstword $(wildcard schematics/$(1).spice schematics/$(patsubst ssdv_%,ssd_%,$(1)).spice)) /dev/null)
$(foreach c,$(CELLS),$(eval DRV_$(c) := $(call drivers_of,$(c))))
$(foreach k,$(CORNERS) $(MORE_CORNERS),$(foreach c,$(CELLS),$(if $(DRV_$(c)),$(eval $(B)/char/$(k)/$(c).res.tcl: $(DRV_$(c):%=$(B)/sch/%.spice)))))
lib/%.lib: $(B)/lib/%.lib
	@mkdir -p lib && cp $< $@ && echo "wrote $@"
libs:    $(foreach k,$(CORNERS),lib/$(LIBNAME)__$(k).lib)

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
# template rules (abutment with any hd cell, PDN rail bands) on the cell's GDS
$(T)/tmplchk.%.res: $(B)/mag/%.mag checks/tmplchk.tcl checks/tmplgeo.py tech/template.tcl
	@$(REC) tmplchk.$* tclsh checks/tmplchk.tcl $*
$(T)/lef_committed.%.res: $(B)/lef/%.lef
	@$(REC) lef_committed.$* checks/run.sh lef_committed $*
define SIMRULE
$(T)/sim_$(1).%.res: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/sim.tcl $(SIMLIB) $(MODELS) $(B)/levels/$(1).tcl
	@$(REC) sim_$(1).$$* checks/run.sh sim $$* $(1)
endef
$(foreach c,$(ALL_CORNERS),$(eval $(call SIMRULE,$(c))))

# one arc of each cell re-simulated independently against the regenerated
# Liberty (which lib_committed.<corner> requires to equal the committed one)
define ARCRULE
$(T)/libarc_$(1).%.res: $(B)/lib/$(LIBNAME)__$(1).lib $(B)/ext/%.pex.spice checks/libarc.tcl char/lib/libparse.tcl $(SIMLIB) $(MODELS)
	@$$(REC) libarc_$(1).$$* tclsh checks/libarc.tcl $$* $(1) $(B)/lib/$(LIBNAME)__$(1).lib
endef
$(foreach c,$(CORNERS),$(eval $(call ARCRULE,$(c))))
# OpenSTA's report_power against the simulated energy, three activity
# patterns (checks/libpower.tcl, within 10 %)
define POWERRULE
$(T)/libpower_$(1).%.res: $(B)/lib/$(LIBNAME)__$(1).lib $(B)/ext/%.pex.spice checks/libpower.tcl char/lib/libparse.tcl $(SIMLIB) $(MODELS)
	@$$(REC) libpower_$(1).$$* tclsh checks/libpower.tcl $$* $(1) $(B)/lib/$(LIBNAME)__$(1).lib
endef
$(foreach c,$(CORNERS),$(eval $(call POWERRULE,$(c))))

# cells without logic (the V_REF generators, "@vref" in their schematic) get
# a DC test instead of the logic simulation
VREF_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -ls '^\*\s*@vref' schematics/$(c).spice 2>/dev/null),$(c)))
$(T)/vref_dc.%.res: $(B)/ext/%.pex.spice $(B)/sch/%.spice checks/vref.tcl $(SIMLIB) $(MODELS)
	@$(REC) vref_dc.$* checks/run.sh vref_dc $*
# the sequential and power-gating cells (PG_CELLS): sequence, sleep cycle,
# header on-resistance / leakage (checks/simseq.tcl)
define SIMSEQRULE
$(T)/simseq_$(1).%.res: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/simseq.tcl $(SIMLIB) $(MODELS)
	@$$(REC) simseq_$(1).$$* tclsh checks/simseq.tcl $$* $(1)
endef
$(foreach c,$(ALL_CORNERS),$(eval $(call SIMSEQRULE,$(c))))

# the reduced-swing levels of a corner (checks/levels.tcl): the switching
# points of every reduced-swing input (cells with a V_REF pin), merged into
# build/levels/<corner>.tcl, which the logic simulations read
LEVEL_CELLS := $(filter-out $(VREF_CELLS),$(foreach c,$(CELLS),$(if $(shell grep -ls 'V_REF' verilog/$(c).v 2>/dev/null),$(c))))
define LEVELRULE
$(B)/levels/$(1)/%.txt: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/levels.tcl $(SIMLIB) $(MODELS)
	@mkdir -p $$(@D) && tclsh checks/levels.tcl trip $$* $(1) > $(B)/log/$$*.levels.$(1).log 2>&1 \
	  || { tail -n 2 $(B)/log/$$*.levels.$(1).log >&2; exit 1; }
$(B)/levels/$(1).tcl: $(foreach c,$(LEVEL_CELLS),$(B)/levels/$(1)/$(c).txt) checks/levels.tcl
	@tclsh checks/levels.tcl merge $(1) $(foreach c,$(LEVEL_CELLS),$(B)/levels/$(1)/$(c).txt)
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call LEVELRULE,$(k))))

# the domino chain AND2 -> AND2 -> receiver of each family (checks/chain.tcl)
define CHAINRULE
$(T)/chain.$(1).res: $(foreach c,ssd_and2_1 ssdv_and2_1 rjb_and2_1 ssd_rcv_1,$(B)/ext/$(c).pex.spice) checks/chain.tcl $(SIMLIB) $(MODELS) $(B)/levels/$(1).tcl
	@$(REC) chain.$(1) tclsh checks/chain.tcl $(1)
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call CHAINRULE,$(k))))
# in make test: the chain at CORNERS and TEST_CORNERS, TEST_CELLS at TEST_CORNERS
CORNER_TESTS := $(foreach k,$(TEST_CORNERS),$(foreach c,$(TEST_CELLS),sim_$(k).$(c))) \
                $(foreach k,$(CORNERS) $(TEST_CORNERS),chain.$(k))
CELL_CHECKS = drc_magic drc_klayout tmplchk lvs lefchk lef_committed $(foreach c,$(CORNERS),libarc_$(c) libpower_$(c))
SIM_CHECKS  = $(if $(filter $(1),$(VREF_CELLS)),vref_dc,$(if $(filter $(1),$(PG_CELLS)),$(foreach c,$(CORNERS),simseq_$(c)),$(foreach c,$(CORNERS),sim_$(c))))
# (no Liberty checks for the PG_CELLS until their Liberty exists)
cell_res = $(foreach k,$(if $(filter $(1),$(PG_CELLS)),$(filter-out libarc_% libpower_%,$(CELL_CHECKS)),$(CELL_CHECKS)) $(call SIM_CHECKS,$(1)),$(T)/$(k).$(1).res)

# abutment array of every cell, in parts that run in parallel
# (checks/abut.tcl): every cell against every cell (pairs), against hd logic
# neighbours (hd), stacked across the VGND rails (vert); both decks per part
ABUT_PAIRS := 3
ABUT_HD    := 2
ABUT_PARTS := $(foreach k,$(shell seq 0 $$(($(ABUT_PAIRS)-1))),pairs$(k)) $(foreach k,$(shell seq 0 $$(($(ABUT_HD)-1))),hd$(k)) vert
abut_spec = $(if $(filter vert,$(1)),vert,$(if $(filter pairs%,$(1)),pairs $(patsubst pairs%,%,$(1)) $(ABUT_PAIRS),hd $(patsubst hd%,%,$(1)) $(ABUT_HD)))
$(T)/abut_magic.%.res: $(foreach c,$(CELLS),$(B)/mag/$(c).mag) checks/abut.tcl checks/lib.tcl
	@$(REC) abut_magic.$* env CELLS="$(CELLS)" ABUT_PART="$(call abut_spec,$*)" $(MAGIC) checks/abut.tcl
$(T)/abut_klayout.%.res: $(T)/abut_magic.%.res checks/drc_klayout.sh
	@$(REC) abut_klayout.$* checks/drc_klayout.sh $(B)/drc/abut_$*.gds abut_$* $(B)/drc/abut_$*.klayout.lyrdb
ABUT_TESTS := $(foreach p,$(ABUT_PARTS),abut_magic.$(p) abut_klayout.$(p))
$(T)/techlef_committed.res: scripts/techlef.tcl tech/template.tcl
	@$(REC) techlef_committed bash -c 'tclsh scripts/techlef.tcl $(B)/newswing.tlef && diff -u lef/newswing.tlef $(B)/newswing.tlef'

# no cell is a kit cell: KLayout XOR of diff, poly and met1
$(T)/kit_xor.res: $(foreach c,$(CELLS),$(B)/mag/$(c).mag) checks/kitxor.py
	@$(REC) kit_xor python3 checks/kitxor.py $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(foreach c,$(CELLS),$(B)/gds/$(c).gds)

LIB_TESTS := $(ABUT_TESTS) techlef_committed kit_xor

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
# every Liberty function against its Verilog model (checks/libfunc.tcl)
define LIBFUNC
$(T)/libfunc.$(1).res: $(B)/lib/$(LIBNAME)__$(1).lib checks/libfunc.tcl char/lib/libparse.tcl $(SIMLIB) $(foreach c,$(CELLS),verilog/$(c).v)
	@$$(REC) libfunc.$(1) tclsh checks/libfunc.tcl $$<
endef
$(foreach c,$(CORNERS),$(eval $(call LIBFUNC,$(c))))
# every delay and transition table grows with load (checks/libmono.tcl)
define LIBMONO
$(T)/libmono.$(1).res: $(B)/lib/$(LIBNAME)__$(1).lib checks/libmono.tcl char/lib/libparse.tcl
	@$$(REC) libmono.$(1) tclsh checks/libmono.tcl $$<
endef
$(foreach c,$(CORNERS),$(eval $(call LIBMONO,$(c))))
# OpenROAD's resizer leaves the domino cells alone (checks/libresize.tcl)
$(T)/libresize.res: $(B)/lib/$(LIBNAME)__tt_025C_1v80.lib checks/libresize.tcl tests/cases/resize_guard.v lef/newswing.tlef $(foreach c,$(CELLS),lef/$(c).lef)
	@$(REC) libresize env LIB=$< NETLIST=tests/cases/resize_guard.v openroad -no_init -exit checks/libresize.tcl
LIB_TESTS += $(foreach c,$(CORNERS),libfunc.$(c) libmono.$(c)) libresize

# blocks: the dense block, the ORFS recipe and their damaged copies (blocks/blocks.mk)
include blocks/blocks.mk
# the 4x4 Braun multiplier in four domino styles and the hd reference (blocks/braun/braun.mk)
include blocks/braun/braun.mk
# use case 3: the power-gated block (blocks/pg/pg.mk)
include blocks/pg/pg.mk

# damaged copies (tests/cases): each must be caught by the check meant for it
include tests/cases/cases.mk

ALL_RES := $(foreach c,$(CELLS),$(call cell_res,$(c))) $(foreach t,$(LIB_TESTS) $(DAMAGE_TESTS) $(CORNER_TESTS),$(T)/$(t).res)

# make test: every result, then the verdict (missing results count as failed)
test:
	@rm -rf $(T); mkdir -p $(T)
	@$(MAKE) --no-print-directory -k tests || true
	@scripts/summary.sh $(patsubst $(T)/%.res,%,$(ALL_RES))
tests: $(ALL_RES)

# --- single-cell user targets (fail when the check fails) ---------------------
cell: $(B)/mag/$(CELL).mag
drc lvs sim lefchk tmplchk: | setup
drc:    ; @$(MAKE) --no-print-directory -s $(T)/drc_magic.$(CELL).res $(T)/drc_klayout.$(CELL).res; scripts/summary.sh drc_magic.$(CELL) drc_klayout.$(CELL)
lvs:    ; @$(MAKE) --no-print-directory -s $(T)/lvs.$(CELL).res; scripts/summary.sh lvs.$(CELL)
# (make sim CORNER=<corner>: that corner only)
SIM_USER = $(if $(CORNER),$(if $(filter $(CELL),$(VREF_CELLS)),vref_dc,$(if $(filter $(CELL),$(PG_CELLS)),simseq,sim)_$(CORNER)),$(call SIM_CHECKS,$(CELL)))
sim:    ; @$(MAKE) --no-print-directory -s $(foreach k,$(SIM_USER),$(T)/$(k).$(CELL).res); scripts/summary.sh $(foreach k,$(SIM_USER),$(k).$(CELL))
lefchk: ; @$(MAKE) --no-print-directory -s $(T)/lefchk.$(CELL).res; scripts/summary.sh lefchk.$(CELL)
tmplchk: ; @$(MAKE) --no-print-directory -s $(T)/tmplchk.$(CELL).res; scripts/summary.sh tmplchk.$(CELL)
abut:   ; @$(MAKE) --no-print-directory -s $(foreach t,$(ABUT_TESTS),$(T)/$(t).res); scripts/summary.sh $(ABUT_TESTS)

# --- corners -------------------------------------------------------------------
# make corners: every cell simulated at every corner of ALL_CORNERS (or the
# one CORNER=), the chain at each, reports/corners.md; a corner's Liberty
# (lib/newswing__<corner>.lib) is written only when every cell and the chain
# pass there (build/corners/<corner>.ok); a failing corner's old Liberty is
# removed.  Exit status non-zero when any corner fails.
RUN_CORNERS   = $(or $(CORNER),$(ALL_CORNERS))
corner_ids    = $(foreach c,$(filter-out $(VREF_CELLS) $(PG_CELLS),$(CELLS)),sim_$(1).$(c)) chain.$(1)
define CORNERRULE
$(B)/corners/$(1).ok: $(foreach t,$(call corner_ids,$(1)),$(T)/$(t).res)
	@mkdir -p $$(@D); if scripts/summary.sh $(call corner_ids,$(1)) > $$@.log 2>&1; then mv $$@.log $$@; \
	  else rm -f $$@ lib/$(LIBNAME)__$(1).lib; echo "newswing: $(1): $$$$(tail -n 1 $$@.log); no Liberty for it (see $$@.log)" >&2; exit 1; fi
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call CORNERRULE,$(k))))
$(foreach k,$(MORE_CORNERS),$(eval lib/$(LIBNAME)__$(k).lib: $(B)/corners/$(k).ok))
levels: ; @$(MAKE) --no-print-directory -s $(foreach k,$(RUN_CORNERS),$(B)/levels/$(k).tcl)
chain:  ; @$(MAKE) --no-print-directory -s -k $(foreach k,$(RUN_CORNERS),$(T)/chain.$(k).res); scripts/summary.sh $(foreach k,$(RUN_CORNERS),chain.$(k))
corners: | setup
	@$(MAKE) --no-print-directory -k $(foreach k,$(RUN_CORNERS),$(B)/corners/$(k).ok) || true
	@# the corners that passed in this run (tested when this line runs: make
	@# expands a recipe before its first line, so no $$(wildcard) here)
	@libs=""; for k in $(filter $(MORE_CORNERS),$(RUN_CORNERS)); do \
	  [ -f $(B)/corners/$$k.ok ] && libs="$$libs lib/$(LIBNAME)__$$k.lib"; done; \
	  [ -z "$$libs" ] || $(MAKE) --no-print-directory -k $$libs || true
	@tclsh scripts/corners_report.tcl $(if $(CORNER),$(B)/corners.md,-gaps reports/gaps.md reports/corners.md) $(RUN_CORNERS) -- $(filter-out $(VREF_CELLS) $(PG_CELLS),$(CELLS))
	@scripts/summary.sh $(foreach k,$(RUN_CORNERS),$(call corner_ids,$(k)))

# --- benches -------------------------------------------------------------------
# n = 1 (V_REF one diode drop below VDD): reported, not required
N1_SIMS := $(foreach c,$(filter-out $(VREF_CELLS) $(PG_CELLS),$(CELLS)),$(foreach k,$(CORNERS),$(B)/sim/$(c).$(k).n1.txt))
define N1RULE
$(B)/sim/%.$(1).n1.txt: $(B)/ext/%.pex.spice $(B)/sch/%.spice verilog/%.v checks/sim.tcl $(SIMLIB) $(MODELS)
	@tclsh checks/sim.tcl $$* $(1) 1 > /dev/null 2>&1; test -f $$@ || { echo "newswing: n=1 bench of $$* at $(1) wrote nothing" >&2; exit 1; }
endef
$(foreach k,$(CORNERS),$(eval $(call N1RULE,$(k))))

# the n sweep (reports/n_sweep.md): chains of extracted cells, n = 0, 1, 2
NSWEEP_CELLS := ssd_and2_1 ssdv_and2_1 rjb_and2_1 ssd_rcv_1
reports/n_sweep.md: char/nsweep.tcl char/n1.tcl checks/levels.tcl $(SIMLIB) $(MODELS) \
    $(foreach c,$(NSWEEP_CELLS),$(B)/ext/$(c).pex.spice) \
    $(foreach c,ssd_clkdly_1 ssd_vref_n1,$(B)/sch/$(c).spice $(if $(filter $(c),$(CELLS)),$(B)/ext/$(c).pex.spice))
	@tclsh char/n1.tcl $(B)/nsweep/n1.md $(ALL_CORNERS)
	@tclsh char/nsweep.tcl
	@echo "wrote $@"

# --- reports -------------------------------------------------------------------
reports: reports/signoff.md reports/n_sweep.md reports/vs_hd.md reports/lib_accuracy.md

# our AND2 and full-adder halves against the kit's static cells, one bench
VSHD_CELLS := dom_and2_1 rjb_and2_1 ssd_and2_1 ssdv_and2_1 ssd_clkdly_1 \
              $(foreach f,dom rjb ssd ssdv,$(f)_fa_carry_1 $(f)_fa_sum_1)
VSHD_LIBS := $(foreach k,tt_025C_1v80 ss_100C_1v80,lib/$(LIBNAME)__$(k).lib)
# the shipped Liberty against steady-cycle simulation: three delay points and
# the power patterns of every cell at both corners (the make-test checks take
# one point)
reports/lib_accuracy.md: scripts/lib_accuracy.tcl checks/libarc.tcl checks/libpower.tcl char/lib/libparse.tcl $(MODELS) $(VSHD_LIBS) $(foreach c,$(CELLS),$(B)/ext/$(c).pex.spice)
	@tclsh scripts/lib_accuracy.tcl $@ $(VSHD_LIBS)
reports/vs_hd.md: char/vs_hd.tcl $(SIMLIB) checks/extract.tcl char/lib/libparse.tcl $(MODELS) $(VSHD_LIBS) $(foreach c,$(VSHD_CELLS),$(B)/ext/$(c).pex.spice $(B)/lef/$(c).lef)
	@tclsh char/vs_hd.tcl $@ $(VSHD_LIBS)

# one datasheet per cell from the shipped Liberty and the sign-off results
DS_LIBS := $(foreach k,$(CORNERS),lib/$(LIBNAME)__$(k).lib)
datasheets: tests $(DS_LIBS) scripts/datasheet.tcl
	@mkdir -p datasheets
	@for c in $(LIB_CELLS); do tclsh scripts/datasheet.tcl $$c datasheets/$$c.md $(DS_LIBS) || exit 1; done
	@echo "wrote datasheets/ ($(words $(LIB_CELLS)) cells)"
reports/signoff.md: tests $(N1_SIMS)
	@tclsh scripts/signoff_report.tcl $(CELLS) > $@.tmp && mv $@.tmp $@
	@echo "wrote $@"

clean:
	rm -rf $(B)
