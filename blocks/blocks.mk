# Blocks (blocks/README.md): included by the Makefile.  Adds its tests and
# damaged copies to LIB_TESTS (make test); `make blocks` runs them alone; `make orfs`
# runs the ORFS recipe and writes reports/orfs.md.
#
#   block_dense          the dense block: netlist, V_REF load check, place and
#                        route (0 DRT), merged GDS, every newswing instance kept
#   block_dense_drc      the kit's KLayout deck on the merged GDS: 0 items
#   block_dense_lvs      Magic extraction + netgen LVS: unique match
#   block_dense_rails    rail check: 0 errors
#   block_dense_pdn2     the same block with the met4 straps moved (offset
#                        3.45 um instead of 6.9), all steps
#   block_vref_tools     Yosys, OpenSTA and OpenROAD each see every V_REF
#                        connection of the dense netlist (lib/ Liberty)
#   block_keep           resizer + CTS leave newswing cells and V_REF nets alone
#   block_orfs           ORFS with blocks/orfs/config.mk, then our checks
#   dmg_block_*          tests/block_damage.sh cases, dmg_orfs_rows
# lib/*.lib and lef/newswing.tlef are read as they are committed, never named
# as prerequisites: their make rules would regenerate them from this build
# tree and overwrite the committed files
NW_TT_LIB  := lib/$(LIBNAME)__tt_025C_1v80.lib
BLOCK_FLOW := $(wildcard blocks/flow/*.tcl blocks/flow/*.sh blocks/flow/*.py)
BLOCK_VIEWS := $(foreach c,$(CELLS),$(B)/mag/$(c).mag $(B)/sch/$(c).spice)
DENSE      := blocks/flow/block.sh blocks/dense/block.cfg
DENSE_DEPS := $(BLOCK_VIEWS) $(BLOCK_FLOW) blocks/dense/block.cfg blocks/dense/netlist.tcl

$(T)/block_dense.res: $(DENSE_DEPS)
	@$(REC) block_dense $(DENSE) netlist vref pnr gds survive
$(T)/block_dense_drc.res: $(T)/block_dense.res
	@$(REC) block_dense_drc $(DENSE) drc
$(T)/block_dense_lvs.res: $(T)/block_dense.res
	@$(REC) block_dense_lvs $(DENSE) lvs
$(T)/block_dense_rails.res: $(T)/block_dense.res
	@$(REC) block_dense_rails $(DENSE) rails
$(T)/block_dense_pdn2.res: $(DENSE_DEPS)
	@$(REC) block_dense_pdn2 env NWB_NAME=dense_pdn2 NWB_PDN_OFFSET=3.45 $(DENSE)
$(T)/block_vref_tools.res: $(T)/block_dense.res
	@$(REC) block_vref_tools blocks/flow/vref_read.sh $(B)/blocks/dense/dense.v dense $(NW_TT_LIB)
$(T)/block_keep.res: $(DENSE_DEPS)
	@$(REC) block_keep blocks/flow/keep.sh
ORFS_DEPS := $(BLOCK_VIEWS) $(BLOCK_FLOW) $(wildcard blocks/orfs/*.tcl blocks/orfs/*.mk blocks/orfs/*.sh blocks/orfs/*.sdc blocks/orfs/src/*.v)
$(T)/block_orfs.res: $(ORFS_DEPS)
	@$(REC) block_orfs blocks/orfs/run.sh
LIB_TESTS += block_dense block_dense_drc block_dense_lvs block_dense_rails block_dense_pdn2 \
             block_vref_tools block_keep block_orfs

# damaged copies of the dense block (tests/block_damage.sh) and of the ORFS recipe
BLOCK_DAMAGE := rails_moved rails_dblrows lvs_vref_swap vref_overload drc_sliver survive_swap vtools_pgpin keep_bare
$(foreach k,$(BLOCK_DAMAGE),$(eval $(T)/dmg_block_$(k).res: $(T)/block_dense.res tests/block_damage.sh $(wildcard tests/cases/block_*) tests/cases/lib_vref_pgpin.tcl))
$(T)/dmg_block_keep_bare.res: $(T)/block_keep.res
# what each damaged block's check must say
WHY_rails_moved   := no VGND FOLLOWPIN covers its rail
WHY_rails_dblrows := a VPWR FOLLOWPIN runs on its VGND rail
WHY_lvs_vref_swap := lvs: FAIL: .*(pin-mismatch|netlists-differ)
WHY_vref_overload := clamp gates on .*which serves at most 48
WHY_drc_sliver    := drc: total [0-9]+ .*m1\.[12]
WHY_survive_swap  := survive: ERROR: .* is gone
WHY_vtools_pgpin  := vref_read: FAIL OpenSTA links [0-9]+ of [0-9]+ V_REF pins
WHY_keep_bare     := keep: FAIL: the resizer or CTS changed newswing instances
$(T)/dmg_block_%.res:
	@$(REC) --expect-fail '$(WHY_$*)' dmg_block_$* tests/block_damage.sh $*
$(T)/dmg_orfs_rows.res: $(ORFS_DEPS)
	@$(REC) --expect-fail 'FOLLOWPIN VPWR at y=[0-9.]+ lies on an hd VGND rail' dmg_orfs_rows blocks/orfs/run.sh damage_rows
DAMAGE_TESTS += $(foreach k,$(BLOCK_DAMAGE),dmg_block_$(k)) dmg_orfs_rows

BLOCK_TESTS := block_dense block_dense_drc block_dense_lvs block_dense_rails block_dense_pdn2 \
               block_vref_tools block_keep block_orfs $(foreach k,$(BLOCK_DAMAGE),dmg_block_$(k)) dmg_orfs_rows
.PHONY: blocks orfs
blocks: | setup
	@$(MAKE) --no-print-directory -k $(foreach t,$(BLOCK_TESTS),$(T)/$(t).res) || true
	@scripts/summary.sh $(BLOCK_TESTS)
# the ORFS recipe's figures as a report (reports/orfs.md; make regenerates it)
orfs: reports/orfs.md
reports: reports/orfs.md
reports/orfs.md: $(T)/block_orfs.res $(T)/dmg_orfs_rows.res blocks/orfs/report.sh
	@blocks/orfs/report.sh $(T) > $@.tmp && mv $@.tmp $@ && echo "wrote $@"
