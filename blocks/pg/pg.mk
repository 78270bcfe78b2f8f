# The power-gated block (blocks/pg/README.md): included by the Makefile.
#
# make test (8 x hdr_hvt_8):
#   pg_block       netlist (the ssd Braun from the one description + retention
#                  registers, headers, aobufs, isolation), V_REF load, place and
#                  route (VPWRA routed to every always-on pin), merged GDS,
#                  every instance kept
#   pg_drc         the kit's KLayout deck and Magic drc(full) on the merged GDS
#   pg_lvs         Magic extraction + netgen LVS against the Verilog
#   pg_rails       rail check
#   pg_sleep.<k>   the extracted block at tt_025C_1v80 and ss_100C_1v80: 225
#                  computed, saved, slept (switched rail < 0.1 V, outputs
#                  isolated at 0), woken, restored (q = 225), 0 computed
# the damaged copy: SAVE and RESTORE swapped on every rdfrtp_1 of the
# extracted block (the mission's planted fault), caught by the sleep bench:
#   dmg_pg_swap_save_restore
# make (reports/power_gating.md): three retention cycles (225, 0, 135) at tt
# and ss for each header choice (8 x hdr_hvt_8, 8 x hdr_hvt_4).
PG_RUN     := blocks/pg/run.sh
PG_DEPS    := $(BLOCK_VIEWS) $(BLOCK_FLOW) $(BRAUN_GEN) $(BRAUN_LIBS) blocks/pg/gen.tcl blocks/pg/block.cfg blocks/pg/run.sh
PG_BENCH   := blocks/pg/bench.tcl blocks/pg/run.sh $(SIMLIB)
PG_CHOICES := 8x8 8x4
pgdir = $(B)/blocks/pg_braun_$(1)
pgenv = PG_HEADER=hdr_hvt_$(word 2,$(subst x, ,$(1))) PG_NHEADERS=$(word 1,$(subst x, ,$(1)))

$(T)/pg_block.res: $(PG_DEPS)
	@$(REC) pg_block $(PG_RUN) flow netlist vref pnr gds survive
$(T)/pg_drc.res: $(T)/pg_block.res blocks/braun/drc_magic.tcl
	@$(REC) pg_drc $(PG_RUN) drc
$(T)/pg_lvs.res: $(T)/pg_block.res
	@$(REC) pg_lvs $(PG_RUN) flow lvs
$(T)/pg_rails.res: $(T)/pg_block.res
	@$(REC) pg_rails $(PG_RUN) flow rails
$(call pgdir,8x8)/pg_braun.pex.spice: $(T)/pg_block.res blocks/braun/pex.tcl
	@$(PG_RUN) pex
$(T)/pg_sleep.%.res: $(call pgdir,8x8)/pg_braun.pex.spice $(PG_BENCH) $(MODELS)
	@$(REC) pg_sleep.$* $(PG_RUN) bench $* quick
$(T)/dmg_pg_swap_save_restore.res: $(call pgdir,8x8)/pg_braun.pex.spice $(PG_BENCH) $(MODELS)
	@$(REC) --expect-fail 'FAIL restored0: q = [0-9]+, expected 225' dmg_pg_swap_save_restore $(PG_RUN) bench tt_025C_1v80 swap
PG_TESTS := pg_block pg_drc pg_lvs pg_rails pg_sleep.tt_025C_1v80 pg_sleep.ss_100C_1v80
LIB_TESTS += $(PG_TESTS)
DAMAGE_TESTS += dmg_pg_swap_save_restore

# make: the second header choice through the same flow, and the long benches
$(call pgdir,8x4)/flow.ok: $(PG_DEPS)
	@$(call pgenv,8x4) $(PG_RUN) flow netlist vref pnr gds drc lvs rails survive > $(@D).flow.log 2>&1 \
	  || { tail -12 $(@D).flow.log >&2; exit 1; }
	@touch $@
$(call pgdir,8x4)/pg_braun.pex.spice: $(call pgdir,8x4)/flow.ok blocks/braun/pex.tcl
	@$(call pgenv,8x4) $(PG_RUN) pex
$(call pgdir,8x8)/flow.ok: $(T)/pg_drc.res $(T)/pg_lvs.res $(T)/pg_rails.res
	@touch $@
define PGFULL
$(call pgdir,$(1))/bench/full.$(2)/result.tcl: $(call pgdir,$(1))/pg_braun.pex.spice $(PG_BENCH) $(MODELS)
	@$(call pgenv,$(1)) $(PG_RUN) bench $(2) full > /dev/null || true
	@test -f $$@ || { echo "newswing: the pg bench of pg_braun_$(1) at $(2) wrote no result" >&2; exit 1; }
endef
$(foreach h,$(PG_CHOICES),$(foreach k,tt_025C_1v80 ss_100C_1v80,$(eval $(call PGFULL,$(h),$(k)))))
PG_RESULTS := $(foreach h,$(PG_CHOICES),$(call pgdir,$(h))/flow.ok $(foreach k,tt_025C_1v80 ss_100C_1v80,$(call pgdir,$(h))/bench/full.$(k)/result.tcl))
reports: reports/power_gating.md
$(call bdir,hd)/leak.%.txt: $(call bdir,hd)/braun_hd.pex.spice blocks/pg/hdleak.tcl $(BRAUN_BENCH) $(MODELS)
	@tclsh blocks/pg/hdleak.tcl $* $@ > /dev/null
reports/power_gating.md: $(PG_RESULTS) blocks/pg/report.tcl $(foreach k,tt_025C_1v80 ss_100C_1v80,$(call bdir,hd)/leak.$(k).txt)
	@tclsh blocks/pg/report.tcl $@.tmp $(PG_CHOICES) && mv $@.tmp $@ && echo "wrote $@"
.PHONY: pg
pg: | setup
	@$(MAKE) --no-print-directory -k $(foreach t,$(PG_TESTS) dmg_pg_swap_save_restore,$(T)/$(t).res) || true
	@scripts/summary.sh $(PG_TESTS) dmg_pg_swap_save_restore
