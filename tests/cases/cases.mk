# Damaged copies and the check meant to catch each (tests/cases/<case>.tcl).
# A test passes when its check runs and fails on the damaged copy.
D := $(NW_BUILD)/damaged
DMG_DEPS := tests/damage.sh tests/cases/apply.tcl checks/run.sh

$(D)/%/.ready: tests/cases/%.tcl $(DMG_DEPS)
	@tests/damage.sh $* $(DMG_CELL_$*) $(DMG_KIND_$*) && touch $@

DMG_CELL_drc_spacing := dom_and2_1
DMG_KIND_drc_spacing := mag
$(D)/drc_spacing/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_drc_spacing_magic.res: $(D)/drc_spacing/.ready
	@$(REC) --expect-fail dmg_drc_spacing_magic env NW_BUILD=$(D)/drc_spacing checks/run.sh drc_magic dom_and2_1
$(T)/dmg_drc_spacing_klayout.res: $(T)/dmg_drc_spacing_magic.res
	@$(REC) --expect-fail dmg_drc_spacing_klayout env NW_BUILD=$(D)/drc_spacing checks/run.sh drc_klayout dom_and2_1

DMG_CELL_lvs_contact := dom_and2_1
DMG_KIND_lvs_contact := mag
$(D)/lvs_contact/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_lvs_contact.res: $(D)/lvs_contact/.ready
	@$(REC) --expect-fail dmg_lvs_contact env NW_BUILD=$(D)/lvs_contact checks/run.sh lvs dom_and2_1

DMG_CELL_inner_cut := dom_and2_1
DMG_KIND_inner_cut := mag
$(D)/inner_cut/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_inner_cut_sim.res: $(D)/inner_cut/.ready
	@$(REC) --expect-fail dmg_inner_cut_sim env NW_BUILD=$(D)/inner_cut checks/run.sh sim dom_and2_1 tt_025C_1v80

DMG_CELL_swap_clk_a := ssd_and2_1
DMG_KIND_swap_clk_a := mag
$(D)/swap_clk_a/.ready: $(B)/mag/ssd_and2_1.mag $(B)/sch/ssd_and2_1.spice $(MODELS)
$(T)/dmg_swap_clk_a_lvs.res: $(D)/swap_clk_a/.ready
	@$(REC) --expect-fail dmg_swap_clk_a_lvs env NW_BUILD=$(D)/swap_clk_a checks/run.sh lvs ssd_and2_1
$(T)/dmg_swap_clk_a_sim.res: $(D)/swap_clk_a/.ready
	@$(REC) --expect-fail dmg_swap_clk_a_sim env NW_BUILD=$(D)/swap_clk_a checks/run.sh sim ssd_and2_1 tt_025C_1v80

DMG_CELL_lef_pin_moved := dom_and2_1
DMG_KIND_lef_pin_moved := lef
$(D)/lef_pin_moved/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice
$(T)/dmg_lef_pin_moved.res: $(D)/lef_pin_moved/.ready
	@$(REC) --expect-fail dmg_lef_pin_moved env NW_BUILD=$(D)/lef_pin_moved checks/run.sh lefchk dom_and2_1

DAMAGE_TESTS := dmg_drc_spacing_magic dmg_drc_spacing_klayout dmg_lvs_contact dmg_inner_cut_sim \
                dmg_swap_clk_a_lvs dmg_swap_clk_a_sim dmg_lef_pin_moved

# a kit cell copied into a double-height frame: the kit XOR must find it
KIT_GDS = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
$(D)/kit_copy/copied_inv_4.gds: tests/cases/kit_copy.py
	@mkdir -p $(@D) && python3 tests/cases/kit_copy.py $(KIT_GDS) $@
$(T)/dmg_kit_copy.res: $(D)/kit_copy/copied_inv_4.gds checks/kitxor.py
	@$(REC) --expect-fail dmg_kit_copy python3 checks/kitxor.py $(KIT_GDS) $<
DAMAGE_TESTS += dmg_kit_copy

# Liberty: one delay table halved (the re-simulated arc must catch it), and a
# misspelt timing_type (OpenSTA's read must catch it)
TT_LIB := $(B)/lib/newswing__tt_025C_1v80.lib
$(D)/lib_halved/newswing.lib: $(TT_LIB) tests/cases/lib_halved.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_halved.tcl $< $@ ssd_and2_1
$(T)/dmg_lib_halved.res: $(D)/lib_halved/newswing.lib $(B)/ext/ssd_and2_1.pex.spice checks/libarc.tcl
	@$(REC) --expect-fail dmg_lib_halved env NW_BUILD=$(B) tclsh checks/libarc.tcl ssd_and2_1 tt_025C_1v80 $<
$(D)/lib_bad_attr/newswing.lib: $(TT_LIB) tests/cases/lib_bad_attr.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_bad_attr.tcl $< $@
$(T)/dmg_lib_bad_attr.res: $(D)/lib_bad_attr/newswing.lib checks/sta_read.sh
	@$(REC) --expect-fail dmg_lib_bad_attr checks/sta_read.sh $<
DAMAGE_TESTS += dmg_lib_halved dmg_lib_bad_attr

# ssd_vref_n1: the V_REF capacitor shrunk below 5 x MB1's source/drain
# capacitance: the V_REF DC test's capacitor ratio must fail
DMG_CELL_vref_cap_shrunk := ssd_vref_n1
DMG_KIND_vref_cap_shrunk := mag
$(D)/vref_cap_shrunk/.ready: $(B)/mag/ssd_vref_n1.mag $(B)/sch/ssd_vref_n1.spice $(MODELS)
$(T)/dmg_vref_cap_shrunk.res: $(D)/vref_cap_shrunk/.ready checks/vref.tcl
	@$(REC) --expect-fail dmg_vref_cap_shrunk env NW_BUILD=$(D)/vref_cap_shrunk checks/run.sh vref_dc ssd_vref_n1
DAMAGE_TESTS += dmg_vref_cap_shrunk

# ssd_fa_sum_1: the keeper MPK's gate poly cut (its gate floats, no longer on
# S): LVS must catch it.  (The extracted simulation does not: the floating
# gate settles near XC - 0.25 V, so the keeper is merely off, and a 5 ns
# evaluate loses nothing; only PRE's hold over a long evaluate suffers.)
DMG_CELL_keeper_cut := ssd_fa_sum_1
DMG_KIND_keeper_cut := mag
$(D)/keeper_cut/.ready: $(B)/mag/ssd_fa_sum_1.mag $(B)/sch/ssd_fa_sum_1.spice $(MODELS)
$(T)/dmg_keeper_cut_lvs.res: $(D)/keeper_cut/.ready
	@$(REC) --expect-fail dmg_keeper_cut_lvs env NW_BUILD=$(D)/keeper_cut checks/run.sh lvs ssd_fa_sum_1
DAMAGE_TESTS += dmg_keeper_cut_lvs

# the adder halves with their clocks swapped: OpenSTA's check of CON against
# the sum half's CLK must fail
$(T)/dmg_sta_swapped_clk.res: $(TT_LIB) checks/sta_chain.sh checks/sta_chain.tcl tests/cases/domino_chain_swapped_clk.v
	@$(REC) --expect-fail dmg_sta_swapped_clk checks/sta_chain.sh $< tests/cases/domino_chain_swapped_clk.v
DAMAGE_TESTS += dmg_sta_swapped_clk
