# The 4x4 Braun multiplier (blocks/braun/README.md): included by the Makefile.
#
# make test, per version s (dom rjb ssd ssdv hd):
#   braun_s          netlist from the one description (+ its 256 products in
#                    Icarus), V_REF load (not dom, hd: no V_REF), place and
#                    route, merged GDS, every instance kept
#   braun_s_drc      the kit's KLayout deck and Magic drc(full) on the merged GDS
#   braun_s_lvs      Magic extraction + netgen LVS against the Verilog
#   braun_s_rails    rail check
#   braun_s_sta      OpenSTA with the routed parasitics, tt and ss: every CON
#                    setup met (the clock plan), a maximum frequency
#   braun_s_quick    the extracted block (parasitics) at tt_025C_1v80, 10 MHz,
#                    a = 9, 15, 2 after 0, b = 15: every product bit at full swing
# and the damaged copy (a[1] and a[2] swapped inside the extracted dom block):
#   dmg_braun_lvs_swap    caught by LVS against the golden netlist
#   dmg_braun_quick_swap  caught by the extracted bench
# make (reports/braun.md): the b = 15 sweep at 1 and 5 MHz at tt and ss with
# the energies, the single-one-bit energies (tt), the highest frequency of the
# extracted block (tt), the areas.
BRAUN_STYLES := dom rjb ssd ssdv hd
BRAUN_RUN    := blocks/braun/run.sh
# what each result depends on (a change to the bench does not re-route the blocks)
BRAUN_GEN    := $(addprefix blocks/braun/,array.tcl style.tcl gen.tcl logic.tcl block.cfg run.sh)
BRAUN_BENCH  := $(addprefix blocks/braun/,bench.tcl style.tcl run.sh) $(SIMLIB)
# the committed Liberty (the clock plan reads it) by its absolute name: a
# plain file here, so that making the blocks never re-characterizes lib/
BRAUN_LIBS   := $(foreach k,$(CORNERS),$(CURDIR)/lib/$(LIBNAME)__$(k).lib)
BRAUN_DEPS   := $(BLOCK_VIEWS) $(BLOCK_FLOW) $(BRAUN_GEN) $(BRAUN_LIBS)
BRAUN_CORNER_TEST := tt_025C_1v80
BRAUN_QUICK_NS    := 100
bdir = $(B)/blocks/braun_$(1)

define BRAUNRULES
$(T)/braun_$(1).res: $(BRAUN_DEPS)
	@$$(REC) braun_$(1) $(BRAUN_RUN) $(1) flow netlist $(if $(filter dom hd,$(1)),,vref) pnr gds survive
$(T)/braun_$(1)_drc.res: $(T)/braun_$(1).res blocks/braun/drc_magic.tcl
	@$$(REC) braun_$(1)_drc $(BRAUN_RUN) $(1) drc
$(T)/braun_$(1)_lvs.res: $(T)/braun_$(1).res
	@$$(REC) braun_$(1)_lvs $(BRAUN_RUN) $(1) flow lvs
$(T)/braun_$(1)_rails.res: $(T)/braun_$(1).res
	@$$(REC) braun_$(1)_rails $(BRAUN_RUN) $(1) flow rails
$(T)/braun_$(1)_sta.res: $(T)/braun_$(1).res blocks/braun/sta.tcl blocks/braun/spef.tcl
	@$$(REC) braun_$(1)_sta sh -c '$(BRAUN_RUN) $(1) sta tt_025C_1v80 && $(BRAUN_RUN) $(1) sta ss_100C_1v80'
$(call bdir,$(1))/braun_$(1).pex.spice: $(T)/braun_$(1).res blocks/braun/pex.tcl
	@$(BRAUN_RUN) $(1) pex
$(T)/braun_$(1)_quick.res: $(call bdir,$(1))/braun_$(1).pex.spice $(BRAUN_BENCH) $(MODELS)
	@$$(REC) braun_$(1)_quick $(BRAUN_RUN) $(1) bench ext $(BRAUN_CORNER_TEST) $(BRAUN_QUICK_NS) quick
# make: energy runs (tt: sweep + single one bit; ss: sweep), highest frequency
$(call bdir,$(1))/bench/ext.energy.tt_025C_1v80.%/result.tcl: $(call bdir,$(1))/braun_$(1).pex.spice $(BRAUN_BENCH) $(MODELS)
	@$(BRAUN_RUN) $(1) bench ext tt_025C_1v80 $$* energy > /dev/null || true
	@test -f $$@ || { echo "newswing: the Braun bench of braun_$(1) wrote no result" >&2; exit 1; }
$(call bdir,$(1))/bench/ext.sweep.ss_100C_1v80.%/result.tcl: $(call bdir,$(1))/braun_$(1).pex.spice $(BRAUN_BENCH) $(MODELS)
	@$(BRAUN_RUN) $(1) bench ext ss_100C_1v80 $$* sweep > /dev/null || true
	@test -f $$@ || { echo "newswing: the Braun bench of braun_$(1) wrote no result" >&2; exit 1; }
$(call bdir,$(1))/fmax.tt_025C_1v80.txt: $(call bdir,$(1))/braun_$(1).pex.spice $(T)/braun_$(1)_sta.res blocks/braun/fmax.tcl $(BRAUN_BENCH) $(MODELS)
	@$(BRAUN_RUN) $(1) fmax tt_025C_1v80 > $(call bdir,$(1))/fmax.log 2>&1 || { tail -3 $(call bdir,$(1))/fmax.log >&2; exit 1; }
endef
$(foreach s,$(BRAUN_STYLES),$(eval $(call BRAUNRULES,$(s))))

BRAUN_TESTS := $(foreach s,$(BRAUN_STYLES),braun_$(s) braun_$(s)_drc braun_$(s)_lvs braun_$(s)_rails braun_$(s)_sta braun_$(s)_quick)
LIB_TESTS += $(BRAUN_TESTS)

# the damaged copy: a[1] and a[2] swapped inside the extracted dom block
$(T)/dmg_braun_lvs_swap.res: $(T)/braun_dom_lvs.res blocks/braun/damage.tcl
	@$(REC) --expect-fail 'lvs: FAIL: .*(netlists-differ|pin-mismatch)' dmg_braun_lvs_swap $(BRAUN_RUN) dom dmglvs
$(T)/dmg_braun_quick_swap.res: $(call bdir,dom)/braun_dom.pex.spice $(BRAUN_BENCH) $(MODELS)
	@$(REC) --expect-fail 'braun bench: braun_dom .* [1-9][0-9]* of [0-9]+ product bits wrong' dmg_braun_quick_swap $(BRAUN_RUN) dom bench ext-swap $(BRAUN_CORNER_TEST) $(BRAUN_QUICK_NS) quick
DAMAGE_TESTS += dmg_braun_lvs_swap dmg_braun_quick_swap

# reports/braun.md: 1 MHz and 5 MHz (period 1000 and 200 ns)
BRAUN_RESULTS := $(foreach s,$(BRAUN_STYLES),\
    $(foreach p,1000 200,$(call bdir,$(s))/bench/ext.energy.tt_025C_1v80.$(p)/result.tcl $(call bdir,$(s))/bench/ext.sweep.ss_100C_1v80.$(p)/result.tcl) \
    $(call bdir,$(s))/fmax.tt_025C_1v80.txt)
reports: reports/braun.md
reports/braun.md: $(BRAUN_RESULTS) $(foreach t,$(BRAUN_TESTS),$(T)/$(t).res) blocks/braun/report.tcl
	@tclsh blocks/braun/report.tcl $@.tmp $(BRAUN_STYLES) && mv $@.tmp $@ && echo "wrote $@"
.PHONY: braun
braun: | setup
	@$(MAKE) --no-print-directory -k $(foreach t,$(BRAUN_TESTS) dmg_braun_lvs_swap dmg_braun_quick_swap,$(T)/$(t).res) || true
	@scripts/summary.sh $(BRAUN_TESTS) dmg_braun_lvs_swap dmg_braun_quick_swap
