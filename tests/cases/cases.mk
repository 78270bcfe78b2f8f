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
	@$(REC) --expect-fail '\(li\.3\)' dmg_drc_spacing_magic env NW_BUILD=$(D)/drc_spacing checks/run.sh drc_magic dom_and2_1
$(T)/dmg_drc_spacing_klayout.res: $(T)/dmg_drc_spacing_magic.res
	@$(REC) --expect-fail '^[0-9]+ li\.3$$' dmg_drc_spacing_klayout env NW_BUILD=$(D)/drc_spacing checks/run.sh drc_klayout dom_and2_1

DMG_CELL_lvs_contact := dom_and2_1
DMG_KIND_lvs_contact := mag
$(D)/lvs_contact/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_lvs_contact.res: $(D)/lvs_contact/.ready
	@$(REC) --expect-fail 'LVS dom_and2_1 failed: .*netlists-differ' dmg_lvs_contact env NW_BUILD=$(D)/lvs_contact checks/run.sh lvs dom_and2_1

DMG_CELL_inner_cut := dom_and2_1
DMG_KIND_inner_cut := mag
$(D)/inner_cut/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_inner_cut_sim.res: $(D)/inner_cut/.ready $(B)/levels/tt_025C_1v80.tcl
	@$(REC) --expect-fail 'sim dom_and2_1 tt_025C_1v80 n=0: [0-9]+ samples wrong' dmg_inner_cut_sim env NW_BUILD=$(D)/inner_cut checks/run.sh sim dom_and2_1 tt_025C_1v80

DMG_CELL_swap_clk_a := ssd_and2_1
DMG_KIND_swap_clk_a := mag
$(D)/swap_clk_a/.ready: $(B)/mag/ssd_and2_1.mag $(B)/sch/ssd_and2_1.spice $(MODELS)
$(T)/dmg_swap_clk_a_lvs.res: $(D)/swap_clk_a/.ready
	@$(REC) --expect-fail 'LVS ssd_and2_1 failed: .*pin-mismatch' dmg_swap_clk_a_lvs env NW_BUILD=$(D)/swap_clk_a checks/run.sh lvs ssd_and2_1
$(T)/dmg_swap_clk_a_sim.res: $(D)/swap_clk_a/.ready $(B)/levels/tt_025C_1v80.tcl
	@$(REC) --expect-fail 'sim ssd_and2_1 tt_025C_1v80 n=0: [0-9]+ samples wrong' dmg_swap_clk_a_sim env NW_BUILD=$(D)/swap_clk_a checks/run.sh sim ssd_and2_1 tt_025C_1v80

DMG_CELL_lef_pin_moved := dom_and2_1
DMG_KIND_lef_pin_moved := lef
$(D)/lef_pin_moved/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice
$(T)/dmg_lef_pin_moved.res: $(D)/lef_pin_moved/.ready
	@$(REC) --expect-fail 'LEF shape differs from the layout.s pin shape' dmg_lef_pin_moved env NW_BUILD=$(D)/lef_pin_moved checks/run.sh lefchk dom_and2_1

DAMAGE_TESTS += dmg_drc_spacing_magic dmg_drc_spacing_klayout dmg_lvs_contact dmg_inner_cut_sim \
                dmg_swap_clk_a_lvs dmg_swap_clk_a_sim dmg_lef_pin_moved

# a kit cell copied into a double-height frame: the kit XOR must find it
KIT_GDS = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
$(D)/kit_copy/copied_inv_4.gds: tests/cases/kit_copy.py
	@mkdir -p $(@D) && python3 tests/cases/kit_copy.py $(KIT_GDS) $@
$(T)/dmg_kit_copy.res: $(D)/kit_copy/copied_inv_4.gds checks/kitxor.py
	@$(REC) --expect-fail 'equals sky130_fd_sc_hd__inv_4 in diff, poly and met1' dmg_kit_copy python3 checks/kitxor.py $(KIT_GDS) $<
DAMAGE_TESTS += dmg_kit_copy

# Liberty: one delay table halved (the re-simulated arc must catch it), and a
# misspelt timing_type (OpenSTA's read must catch it)
TT_LIB := $(B)/lib/newswing__tt_025C_1v80.lib
# a damaged Liberty's re-simulation runs in a build tree of its own (links
# to this one's extractions and models), so that it never writes over the
# sign-off check's decks and results
define LIBTREE
mkdir -p $(D)/$(1) && for d in ext models sch levels; do ln -sfn $(NW_BUILD)/$$d $(D)/$(1)/$$d; done
endef
$(D)/lib_halved/newswing.lib: $(TT_LIB) tests/cases/lib_halved.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_halved.tcl $< $@ ssd_and2_1
$(T)/dmg_lib_halved.res: $(D)/lib_halved/newswing.lib $(B)/ext/ssd_and2_1.pex.spice checks/libarc.tcl
	@$(call LIBTREE,lib_halved)
	@$(REC) --expect-fail 'off by [0-9.]+ % \(limit 5 %\): FAIL' dmg_lib_halved env NW_BUILD=$(D)/lib_halved tclsh checks/libarc.tcl ssd_and2_1 tt_025C_1v80 $<
$(D)/lib_bad_attr/newswing.lib: $(TT_LIB) tests/cases/lib_bad_attr.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_bad_attr.tcl $< $@
$(T)/dmg_lib_bad_attr.res: $(D)/lib_bad_attr/newswing.lib checks/sta_read.sh
	@$(REC) --expect-fail 'unknown timing_type rising_edgy' dmg_lib_bad_attr checks/sta_read.sh $<
DAMAGE_TESTS += dmg_lib_halved dmg_lib_bad_attr

# ssd_vref_n1: the V_REF capacitor shrunk below 5 x MB1's source/drain
# capacitance: the V_REF DC test's capacitor ratio must fail
DMG_CELL_vref_cap_shrunk := ssd_vref_n1
DMG_KIND_vref_cap_shrunk := mag
$(D)/vref_cap_shrunk/.ready: $(B)/mag/ssd_vref_n1.mag $(B)/sch/ssd_vref_n1.spice $(MODELS)
$(T)/dmg_vref_cap_shrunk.res: $(D)/vref_cap_shrunk/.ready checks/vref.tcl
	@$(REC) --expect-fail 'capratio .* rule >= 5: FAIL' dmg_vref_cap_shrunk env NW_BUILD=$(D)/vref_cap_shrunk checks/run.sh vref_dc ssd_vref_n1
DAMAGE_TESTS += dmg_vref_cap_shrunk

# ssd_fa_sum_1: the keeper MPK's gate poly cut (its gate floats, no longer on
# S): LVS must catch it.  (The extracted simulation does not: the floating
# gate settles near XC - 0.25 V, so the keeper is merely off, and a 5 ns
# evaluate loses nothing; only PRE's hold over a long evaluate suffers.)
DMG_CELL_keeper_cut := ssd_fa_sum_1
DMG_KIND_keeper_cut := mag
$(D)/keeper_cut/.ready: $(B)/mag/ssd_fa_sum_1.mag $(B)/sch/ssd_fa_sum_1.spice $(MODELS)
$(T)/dmg_keeper_cut_lvs.res: $(D)/keeper_cut/.ready
	@$(REC) --expect-fail 'LVS ssd_fa_sum_1 failed: .*netlists-differ' dmg_keeper_cut_lvs env NW_BUILD=$(D)/keeper_cut checks/run.sh lvs ssd_fa_sum_1
DAMAGE_TESTS += dmg_keeper_cut_lvs

# the adder halves with their clocks swapped: OpenSTA's check of CON against
# the sum half's CLK must fail
$(T)/dmg_sta_swapped_clk.res: $(TT_LIB) checks/sta_chain.sh checks/sta_chain.tcl tests/cases/domino_chain_swapped_clk.v
	@$(REC) --expect-fail 'slack \(VIOLATED\)' dmg_sta_swapped_clk checks/sta_chain.sh $< tests/cases/domino_chain_swapped_clk.v
DAMAGE_TESTS += dmg_sta_swapped_clk

# Liberty: ssd_and2_1's X function rewritten wrong (every & made |): the
# function-by-truth-table check must name the vector where it differs
$(D)/lib_func_wrong/newswing.lib: $(TT_LIB) tests/cases/lib_func_wrong.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_func_wrong.tcl $< $@ ssd_and2_1 X
$(T)/dmg_lib_func_wrong.res: $(D)/lib_func_wrong/newswing.lib checks/libfunc.tcl
	@$(REC) --expect-fail 'function "A \| B" gives 1, the model 0' dmg_lib_func_wrong tclsh checks/libfunc.tcl $<
# Liberty: ssd_and2_1's output internal_power tables doubled: OpenSTA's
# power against the simulated energy must fail
$(D)/lib_power_doubled/newswing.lib: $(TT_LIB) tests/cases/lib_power_doubled.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_power_doubled.tcl $< $@ ssd_and2_1
$(T)/dmg_lib_power_doubled.res: $(D)/lib_power_doubled/newswing.lib $(B)/ext/ssd_and2_1.pex.spice checks/libpower.tcl
	@$(call LIBTREE,lib_power_doubled)
	@$(REC) --expect-fail 'off by \+[0-9.]+ % \(limit 10 %\): FAIL' dmg_lib_power_doubled env NW_BUILD=$(D)/lib_power_doubled tclsh checks/libpower.tcl ssd_and2_1 tt_025C_1v80 $<
# Liberty without dont_use and the level-shifter attributes: OpenROAD's
# resizer must then remove or swap a domino cell, and checks/libresize.tcl
# say so
$(D)/lib_resize_bare/newswing.lib: $(TT_LIB) tests/cases/lib_resize_bare.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_resize_bare.tcl $< $@
$(T)/dmg_lib_resize_bare.res: $(D)/lib_resize_bare/newswing.lib checks/libresize.tcl tests/cases/resize_guard.v
	@$(REC) --expect-fail 'was removed|swapped from ssd_' dmg_lib_resize_bare env LIB=$< NETLIST=tests/cases/resize_guard.v openroad -no_init -exit checks/libresize.tcl
DAMAGE_TESTS += dmg_lib_func_wrong dmg_lib_power_doubled dmg_lib_resize_bare

# rdfrtp_1: SAVE and RESTORE swapped (the mission's planted fault): LVS
# against the schematic and the sleep-cycle simulation must each catch it
DMG_CELL_swap_save_restore := rdfrtp_1
DMG_KIND_swap_save_restore := mag
$(D)/swap_save_restore/.ready: $(B)/mag/rdfrtp_1.mag $(B)/sch/rdfrtp_1.spice $(MODELS)
$(T)/dmg_swap_save_restore_lvs.res: $(D)/swap_save_restore/.ready
	@$(REC) --expect-fail 'LVS rdfrtp_1 failed: .*pin-mismatch' dmg_swap_save_restore_lvs env NW_BUILD=$(D)/swap_save_restore checks/run.sh lvs rdfrtp_1
$(T)/dmg_swap_save_restore_sim.res: $(D)/swap_save_restore/.ready checks/simseq.tcl
	@$(REC) --expect-fail 'Q=[0-9.]+ expect [01] +FAIL' dmg_swap_save_restore_sim env NW_BUILD=$(D)/swap_save_restore tclsh checks/simseq.tcl rdfrtp_1 tt_025C_1v80
DAMAGE_TESTS += dmg_swap_save_restore_lvs dmg_swap_save_restore_sim

# hdr_hvt_4: one drain column cut off the switched rail: the header's
# on-resistance must exceed its stated bound
DMG_CELL_hdr_drain_cut := hdr_hvt_4
DMG_KIND_hdr_drain_cut := mag
$(D)/hdr_drain_cut/.ready: $(B)/mag/hdr_hvt_4.mag $(B)/sch/hdr_hvt_4.spice $(MODELS)
$(T)/dmg_hdr_drain_cut_sim.res: $(D)/hdr_drain_cut/.ready checks/simseq.tcl
	@$(REC) --expect-fail 'on-resistance .*stated max [0-9]+\) +FAIL' dmg_hdr_drain_cut_sim env NW_BUILD=$(D)/hdr_drain_cut tclsh checks/simseq.tcl hdr_hvt_4 tt_025C_1v80
DAMAGE_TESTS += dmg_hdr_drain_cut_sim

# isoa_1: A and SLEEP swapped: the isolation check (clamp while asleep,
# X = A & !SLEEP awake) must fail
DMG_CELL_iso_swap_a_sleep := isoa_1
DMG_KIND_iso_swap_a_sleep := mag
$(D)/iso_swap_a_sleep/.ready: $(B)/mag/isoa_1.mag $(B)/sch/isoa_1.spice $(MODELS)
$(T)/dmg_iso_swap_a_sleep_sim.res: $(D)/iso_swap_a_sleep/.ready checks/simseq.tcl
	@$(REC) --expect-fail 'X=[0-9.]+ expect [01] +FAIL' dmg_iso_swap_a_sleep_sim env NW_BUILD=$(D)/iso_swap_a_sleep tclsh checks/simseq.tcl isoa_1 tt_025C_1v80
DAMAGE_TESTS += dmg_iso_swap_a_sleep_sim

# the template rules (checks/tmplchk.tcl) on dom_and2_1: a poly contact whose
# NPC comes within 0.27 um of a side edge, and internal met2 across the VPWR
# rail band.  The damaged layout's GDS is written from the edited .mag.
define TMPLCASE
DMG_CELL_$(1) := dom_and2_1
DMG_KIND_$(1) := mag
$(D)/$(1)/.ready: $(B)/mag/dom_and2_1.mag $(B)/sch/dom_and2_1.spice $(MODELS)
$(T)/dmg_$(1).res: $(D)/$(1)/.ready checks/tmplchk.tcl checks/tmplgeo.py checks/writegds.tcl
	@$$(REC) --expect-fail '$(WHY_$(1))' dmg_$(1) bash -c 'CELL=dom_and2_1 NW_BUILD=$(D)/$(1) $(MAGIC) checks/writegds.tcl > $(D)/$(1)/log/gds.log 2>&1 || exit 2; NW_BUILD=$(D)/$(1) tclsh checks/tmplchk.tcl dom_and2_1'
endef
WHY_npc_side  := npc side: NPC .* needs 0.27
WHY_rail_met2 := rail band: met2 .* within 0.38 of the rail
$(foreach k,npc_side rail_met2,$(eval $(call TMPLCASE,$(k))))
DAMAGE_TESTS += dmg_npc_side dmg_rail_met2
# Liberty: two values of a delay table swapped so that it falls with load:
# the monotonicity check must name the table
$(D)/lib_nonmono/newswing.lib: $(TT_LIB) tests/cases/lib_nonmono.tcl
	@mkdir -p $(@D) && tclsh tests/cases/lib_nonmono.tcl $< $@ ssd_and2_1
$(T)/dmg_lib_nonmono.res: $(D)/lib_nonmono/newswing.lib checks/libmono.tcl
	@$(REC) --expect-fail 'values fall with load' dmg_lib_nonmono tclsh checks/libmono.tcl $<
DAMAGE_TESTS += dmg_lib_nonmono
