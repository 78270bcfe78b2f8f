# newswing in OpenROAD-flow-scripts

`blocks/orfs/run.sh` (`make orfs`; in `make test` as block_orfs and
dmg_orfs_rows): `blocks/orfs/src/nw_demo.v`, a 4-bit carry-save adder row
(ssd_fa_carry_1 on clk, ssd_fa_sum_1 on ssd_clkdly_1's delayed clock,
ssd_rcv_1 / ssd_rcv_4 receivers, one ssd_vref_n0; registers and parity
mapped to sky130_fd_sc_hd by Yosys) through ORFS (sky130hd, tt_025C_1v80
Liberty) with `blocks/orfs/config.mk`, then our checks on 6_final.

| figure | value |
|---|---|
| standard-cell instances (6_final) | 113 (18 newswing) |
| cell area, um2 / utilization % | 1432.6 / 56 |
| detailed-route violations | 0 |
| worst setup slack at 10 ns, ns (tt; domino exceptions in constraint.sdc) | 0.0 |
| Liberty | lib/newswing__tt_025C_1v80.lib as committed |
| ORFS wall time, s | 72 |

| check on the ORFS result | result |
|---|---|
| V_REF load (blocks/flow/vrefload.tcl) | PASS (0.0 s) |
| kit KLayout deck (sky130A_mr.drc, feol/beol/offgrid) | PASS (5.9 s), total 0 {} |
| Magic extraction + netgen LVS | PASS (1.8 s), Final result: Circuits match uniquely. |
| rail check | PASS (0.0 s), 18 double-height instances, 19 followpins, 0 errors |
| newswing instances kept (synthesis -> 6_final) | PASS (0.0 s), 18 newswing instances before, 18 after, 0 differences |
| make test: block_orfs | PASS (83.0 s) |
| damaged recipe (platform pdn.tcl, double rows not hidden) caught by the rail check | PASS (26.2 s) |
