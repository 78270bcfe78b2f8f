#!/bin/bash
# Smoke block: every newswing cell placed and routed beside sky130_fd_sc_hd,
# merged GDS, kit KLayout DRC, Magic/netgen LVS, rail check.
#
#   blocks/smoke/run.sh            all steps, one PASS/FAIL line each
#   blocks/smoke/run.sh STEP...    only those steps (each reads what the
#                                  earlier steps left in build/smoke/)
# Steps: views netlist pnr gds drc lvs rails
#   views    make views lefs, and the schematics build/sch/<cell>.spice
#   netlist  blocks/smoke/netlist.tcl -> build/smoke/smoke.v
#   pnr      OpenROAD blocks/smoke/flow.tcl -> smoke.def, smoke.routed.v (0 DRT violations)
#   gds      def2stream.py (klayout -zz) -> smoke.gds, all cells found, no orphans
#   drc      kit deck sky130A_mr.drc -> smoke.lyrdb, 0 items
#   lvs      Magic extraction of smoke.gds, netgen vs routed Verilog + build/sch + hd SPICE
#   rails    railcheck.tcl on smoke.def must pass; on a copy with one newswing
#            instance moved one hd row up it must fail
# Exits non-zero if any step fails.  Logs: build/smoke/<step>.log.
# Environment: FLOW_HOME (OpenROAD-flow-scripts flow/), PDK_ROOT (sky130A),
# SMOKE_THREADS (default 2).
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/smoke
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NW_ROOT=$root SMOKE_OUT=$out OMP_WAIT_POLICY=PASSIVE
threads=${SMOKE_THREADS:-2}
pdk=$PDK_ROOT/sky130A
plat=$FLOW_HOME/platforms/sky130hd
hdtlef=$plat/lef/sky130_fd_sc_hd.tlef
mkdir -p "$out"

# the library: cells/*.tcl except cells/build.tcl
cells=$(for f in "$root"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || echo "$b"; done | sort | tr '\n' ' ')
export SMOKE_CELLS="$cells"

need_tool() { command -v "$1" >/dev/null 2>&1 || { echo "smoke: missing tool: $1 (install it or put it on PATH)" >&2; return 1; }; }
need_file() { [ -e "$1" ] || { echo "smoke: missing file: $1${2:+ ($2)}" >&2; return 1; }; }

step_views() {
  need_tool make && need_tool magic || return 1
  make -k -C "$root" views lefs $(for c in $cells; do echo build/sch/$c.spice; done) || return 1
  for c in $cells; do
    need_file "$root/build/lef/$c.lef" && need_file "$root/build/gds/$c.gds" && need_file "$root/build/sch/$c.spice" || return 1
  done
}

step_netlist() {
  need_tool tclsh || return 1
  tclsh "$here/netlist.tcl" "$out/smoke.v"
}

step_pnr() {
  need_tool openroad || return 1
  need_file "$plat/lef/sky130_fd_sc_hd_merged.lef" "FLOW_HOME=$FLOW_HOME" || return 1
  rm -f "$out/smoke.def" "$out/smoke.routed.v"
  openroad -exit -no_init -threads "$threads" "$here/flow.tcl" || return 1
  need_file "$out/smoke.def" && need_file "$out/smoke.routed.v"
}

step_gds() {
  need_tool klayout && need_tool tclsh || return 1
  need_file "$out/smoke.def" "run the pnr step" && need_file "$plat/sky130hd.lyt" && \
    need_file "$plat/gds/sky130_fd_sc_hd.gds" && need_file "$FLOW_HOME/util/def2stream.py" || return 1
  local lefs="$hdtlef $root/lef/newswing.tlef $plat/lef/sky130_fd_sc_hd_merged.lef" gds="$plat/gds/sky130_fd_sc_hd.gds"
  for c in $cells; do lefs="$lefs $root/build/lef/$c.lef"; gds="$gds $root/build/gds/$c.gds"; done
  # the platform's KLayout tech, with our LEFs instead of its merged.lef
  tclsh "$here/lyt.tcl" "$plat/sky130hd.lyt" "$out/smoke.lyt" $lefs || return 1
  rm -f "$out/smoke.gds"
  klayout -zz -rd design_name=smoke -rd in_def="$out/smoke.def" -rd in_files="$gds" \
    -rd seal_file="" -rd out_file="$out/smoke.gds" -rd tech_file="$out/smoke.lyt" -rd layer_map="" \
    -r "$FLOW_HOME/util/def2stream.py" 2>&1 | tee "$out/def2stream.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "smoke: def2stream.py reported errors" >&2; return 1; }
  # KLayout makes an empty dummy for a macro missing from the LEFs (placed
  # with the wrong origin): that is a failure, as is any def2stream error
  if grep -E "Macro not found|\[ERROR\]|creating dummy" "$out/def2stream.log" >&2; then return 1; fi
  need_file "$out/smoke.gds"
}

step_drc() {
  need_tool klayout && need_tool python3 || return 1
  local deck=$pdk/libs.tech/klayout/drc/sky130A_mr.drc rpt=$out/smoke.lyrdb
  need_file "$deck" && need_file "$out/smoke.gds" "run the gds step" || return 1
  rm -f "$rpt"
  klayout -b -r "$deck" -rd input="$out/smoke.gds" -rd top_cell=smoke -rd report="$rpt" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr="$threads" || return 1
  [ -s "$rpt" ] || { echo "smoke: KLayout wrote no report $rpt" >&2; return 1; }
  python3 - "$rpt" <<'EOF'
import sys, xml.etree.ElementTree as ET
from collections import Counter
t = ET.parse(sys.argv[1]).getroot()
items = list(t.iter('item'))
for i in items:
    print("drc:", i.findtext('category').strip("'"), "in", i.findtext('cell'),
          " ".join(v.text or "" for v in i.iter('value')))
c = Counter(i.findtext('category').strip("'") for i in items)
print("drc: total", len(items), dict(c))
sys.exit(1 if items else 0)
EOF
}

step_lvs() {
  need_tool magic && need_tool netgen || return 1
  need_file "$out/smoke.gds" "run the gds step" && need_file "$out/smoke.routed.v" "run the pnr step" && \
    need_file "$pdk/libs.tech/netgen/sky130A_setup.tcl" && \
    need_file "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" || return 1
  for c in $cells; do need_file "$root/build/sch/$c.spice" "run the views step" || return 1; done
  rm -f "$out/smoke.ext.spice" "$out/smoke.lvs.rpt"
  magic -dnull -noconsole -rcfile "$pdk/libs.tech/magic/sky130A.magicrc" "$here/extract.tcl" </dev/null || return 1
  need_file "$out/smoke.ext.spice" || return 1
  netgen -batch source "$here/lvs.tcl" </dev/null || return 1
  local r=$out/smoke.lvs.rpt bad=""
  need_file "$r" || return 1
  # the last verdict is the top cell's; every subcell must match uniquely
  # without property errors; no pin mismatch anywhere
  local final
  final=$(tr '\n' ' ' < "$r" | grep -o "Final result: *[^.]*\." | tail -1 | sed 's/  */ /g')
  echo "lvs: $final"
  [ "$final" = "Final result: Circuits match uniquely." ] || bad="$bad top-not-unique"
  grep -qi "property error" "$r" && bad="$bad property-errors"
  grep -q "do not match" "$r" && bad="$bad netlists-differ"
  grep -qiE "failed pin matching|pin .*mismatch|Cells failed matching" "$r" && bad="$bad pin-mismatch"
  grep -q "match uniquely with" "$r" && bad="$bad match-with-errors"
  [ -z "$bad" ] || { echo "smoke: LVS failed:$bad (see $r)" >&2; return 1; }
  echo "lvs: Final result: Circuits match uniquely (no property or pin errors)"
}

step_rails() {
  need_tool tclsh || return 1
  need_file "$out/smoke.def" "run the pnr step" && need_file "$hdtlef" || return 1
  local lefs="$root/lef/newswing.tlef"
  for c in $cells; do lefs="$lefs $root/build/lef/$c.lef"; done
  echo "== rail check on smoke.def (must pass)"
  tclsh "$here/railcheck.tcl" "$out/smoke.def" "$hdtlef" $lefs || return 1
  # prove it can fail: one newswing instance moved one hd row (2.72 um) up
  local first=${cells%% *}
  tclsh "$here/move_inst.tcl" "$out/smoke.def" "$out/smoke.moved.def" "u_$first" 2.72 || return 1
  echo "== rail check on smoke.moved.def (must fail)"
  tclsh "$here/railcheck.tcl" "$out/smoke.moved.def" "$hdtlef" $lefs
  local rc=$?
  case $rc in
    1) ;;
    0) echo "smoke: the rail check passed a DEF with u_$first moved one hd row up" >&2; return 1 ;;
    *) echo "smoke: the rail check could not run on the moved copy (exit $rc)" >&2; return 1 ;;
  esac
  echo "rails: smoke.def passes; the moved copy is caught"
}

all="views netlist pnr gds drc lvs rails"
steps=${*:-$all}
for s in $steps; do
  case " $all " in *" $s "*) ;; *) echo "smoke: unknown step '$s' (steps: $all)" >&2; exit 2;; esac
done
fails=0; stop=""
for s in $steps; do
  if [ -n "$stop" ]; then printf "smoke %-8s FAIL  (not run: step %s failed)\n" "$s" "$stop"; fails=$((fails+1)); continue; fi
  t0=$(date +%s%N)
  if ( cd "$out" && step_$s ) > "$out/$s.log" 2>&1; then res=PASS; else res=FAIL; fails=$((fails+1)); fi
  ms=$(( ($(date +%s%N) - t0) / 1000000 )); t=$((ms / 1000)).$(( (ms % 1000) / 100 ))
  if [ $res = FAIL ]; then
    printf "smoke %-8s FAIL  %5ss  (%s)\n" "$s" "$t" "$out/$s.log"
    grep -hE "^smoke|FAIL|ERROR|^drc:|^railcheck: ERROR|newswing:" "$out/$s.log" | grep -v "^smoke flow: newswing instances" | head -12 | sed 's/^/    /'
    # later steps read the output of these
    case $s in views|netlist|pnr|gds) stop=$s ;; esac
  else
    printf "smoke %-8s PASS  %5ss\n" "$s" "$t"
  fi
done
exit $((fails > 0))
