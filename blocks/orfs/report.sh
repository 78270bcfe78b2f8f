#!/bin/bash
# reports/orfs.md: the ORFS recipe's last run (blocks/orfs/run.sh) in figures.
#   blocks/orfs/report.sh TESTS_DIR > reports/orfs.md
# Reads $NW_BUILD/orfs (the run) and TESTS_DIR/{block_orfs,dmg_orfs_rows}.res.
set -u
t=${1:?usage: report.sh TESTS_DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
b=${NW_BUILD:-$root/build}
o=$b/orfs
logs=$o/work/logs/sky130hd/nw_demo/base
[ -f "$logs/6_report.json" ] || { echo "orfs report: no ORFS run in $o (blocks/orfs/run.sh)" >&2; exit 2; }
verdict() { [ -f "$t/$1.res" ] && awk '{print $1" ("$2" s)"}' "$t/$1.res" || echo "not run"; }
step() { awk -v s="$1" '$1==s {print $2" ("$3" s)"}' "$o/check/steps.txt" 2>/dev/null | tail -1; }
python3 - "$logs" <<'EOF' > "$o/figures.txt"
import json, sys, os
d = json.load(open(os.path.join(sys.argv[1], "6_report.json")))
r = json.load(open(os.path.join(sys.argv[1], "5_2_route.json")))
def g(k, default="-"):
    v = d.get(k, default)
    return ("%.1f" % v) if isinstance(v, float) else v
print("instances|%s" % g("finish__design__instance__count__stdcell"))
print("area_um2|%s" % g("finish__design__instance__area__stdcell"))
u = d.get("finish__design__instance__utilization")
print("utilization|%s" % (("%.0f" % (100 * u)) if isinstance(u, (int, float)) else "-"))
print("drt|%s" % r.get("detailedroute__route__drc_errors", "-"))
print("setup_ws|%s" % g("finish__timing__setup__ws"))
EOF
f() { awk -F'|' -v k="$1" '$1==k {print $2}' "$o/figures.txt"; }
nw=$(grep -cE "^ *(ssd|ssdv|rjb|dom)_[a-z0-9_]+ " "$o/check/nw_demo.routed.v" 2>/dev/null)
cat <<EOF
# newswing in OpenROAD-flow-scripts

\`blocks/orfs/run.sh\` (\`make orfs\`; in \`make test\` as block_orfs and
dmg_orfs_rows): \`blocks/orfs/src/nw_demo.v\`, a 4-bit carry-save adder row
(ssd_fa_carry_1 on clk, ssd_fa_sum_1 on ssd_clkdly_1's delayed clock,
ssd_rcv_1 / ssd_rcv_4 receivers, one ssd_vref_n0; registers and parity
mapped to sky130_fd_sc_hd by Yosys) through ORFS (sky130hd, tt_025C_1v80
Liberty) with \`blocks/orfs/config.mk\`, then our checks on 6_final.

| figure | value |
|---|---|
| standard-cell instances (6_final) | $(f instances) ($nw newswing) |
| cell area, um2 / utilization % | $(f area_um2) / $(f utilization) |
| detailed-route violations | $(f drt) |
| worst setup slack at 10 ns, ns (tt; domino exceptions in constraint.sdc) | $(f setup_ws) |
| Liberty | $(grep -q "declares V_REF as a pg_pin" "$t/block_orfs.log" 2>/dev/null && echo "lib/newswing__tt_025C_1v80.lib declares V_REF a pg_pin: a copy with V_REF an ordinary pin was used" || echo "lib/newswing__tt_025C_1v80.lib as committed") |
| ORFS wall time, s | $(sed -n 's/^orfs: ORFS make exit 0 in \([0-9]*\) s.*/\1/p' "$t/block_orfs.log" 2>/dev/null) |

| check on the ORFS result | result |
|---|---|
| V_REF load (blocks/flow/vrefload.tcl) | $(step vref) |
| kit KLayout deck (sky130A_mr.drc, feol/beol/offgrid) | $(step drc), $(grep -h "^drc: total" "$o/check/drc.log" 2>/dev/null | sed 's/^drc: //') |
| Magic extraction + netgen LVS | $(step lvs), $(grep -h "^lvs: Final" "$o/check/lvs.log" 2>/dev/null | sed 's/^lvs: //') |
| rail check | $(step rails), $(tail -1 "$o/check/rails.txt" 2>/dev/null | sed 's/^railcheck: //') |
| newswing instances kept (synthesis -> 6_final) | $(step survive), $(grep -h "^survive:" "$o/check/survive.log" 2>/dev/null | tail -1 | sed 's/^survive: //') |
| make test: block_orfs | $(verdict block_orfs) |
| damaged recipe (platform pdn.tcl, double rows not hidden) caught by the rail check | $(verdict dmg_orfs_rows) |
EOF
