#!/bin/bash
# Damaged copies of the dense block (tests/cases/block_*) and the block check
# meant to catch each.  Reads the dense block's results in
# $NW_BUILD/blocks/dense; writes into $NW_BUILD/damaged/block_<case>.
#   tests/block_damage.sh CASE
# Exits with the check's status (1 = the check ran and caught the damage),
# 2 when the damaged copy could not be made.
#   rails_moved    DEF with a newswing instance one hd row up    -> rail check
#   rails_dblrows  placement with the double rows left in during
#                  tapcell/pdngen (the pdngen trap)               -> rail check
#   lvs_vref_swap  routed netlist with two V_REF nets swapped     -> LVS
#   vref_overload  every generator's loads on one generator       -> V_REF load check
#   drc_sliver     merged GDS with a met1 sliver by a rail        -> kit KLayout deck
#   survive_swap   routed netlist without an ssd_clkdly_1, with an
#                  ssd_and2_1 swapped for rjb_and2_1              -> survival check
#   vtools_pgpin   Liberty with V_REF as a pg_pin                 -> V_REF tool check
#   keep_bare      resizer and CTS without the flow's dont_touch, on the
#                  Liberty without its protective attributes      -> keep.tcl
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
export NW_ROOT=${NW_ROOT:-$root}
export NW_BUILD=${NW_BUILD:-$root/build}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
case=${1:-}
src=$NW_BUILD/blocks/dense
top=dense
d=$NW_BUILD/damaged/block_$case
flow=$NW_ROOT/blocks/flow
cases=$NW_ROOT/tests/cases
hdtlef=$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
lefs() { local l="$NW_ROOT/lef/newswing.tlef" f b; for f in "$NW_ROOT"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || l="$l $NW_BUILD/lef/$b.lef"; done; echo "$l"; }
need() { for f in "$@"; do [ -f "$f" ] || { echo "block_damage: missing $f (run the dense block first)" >&2; exit 2; }; done; }
rm -rf "$d"; mkdir -p "$d"
# exit status of the check: 1 caught, 0 missed (reported as such), other: could not run
verdict() {
  local rc=$1 what=$2
  case $rc in
    1) echo "block_damage: $case: caught by $what" ;;
    0) echo "block_damage: $case: NOT caught by $what" ;;
    *) echo "block_damage: $case: $what could not run (exit $rc)" ;;
  esac
  exit "$rc"
}

case $case in
rails_moved)
  need "$src/$top.def"
  inst=$(grep -o -m1 "^ *- u_ssd_and2_1_[0-9]* " "$src/$top.def" | awk '{print $2}')
  [ -n "$inst" ] || { echo "block_damage: no u_ssd_and2_1_* in $src/$top.def" >&2; exit 2; }
  tclsh "$cases/block_move_inst.tcl" "$src/$top.def" "$d/$top.def" "$inst" 2.72 || exit 2
  tclsh "$flow/railcheck.tcl" "$d/$top.def" "$hdtlef" $(lefs) > "$d/rails.txt"
  rc=$?; grep -v "^railcheck: ok" "$d/rails.txt" | head -20
  verdict $rc "the rail check" ;;
rails_dblrows)
  need "$src/$top.v"
  cp "$src/$top.v" "$d/$top.v"
  NWB_OUT=$d NWB_KEEP_DBL_ROWS=1 NWB_STOP_AFTER=place "$flow/block.sh" "$NW_ROOT/blocks/dense/block.cfg" pnr >/dev/null
  rc=$?; [ $rc -eq 0 ] || { echo "block_damage: placement with the double rows kept failed (exit $rc, $d/pnr.log)" >&2; exit 2; }
  tclsh "$flow/railcheck.tcl" "$d/$top.def" "$hdtlef" $(lefs) > "$d/rails.txt"
  rc=$?; grep -v "^railcheck: ok" "$d/rails.txt" | head -20
  # caught for the right reason: VPWR followpins on VGND rails
  if [ $rc -eq 1 ] && ! grep -q "FOLLOWPIN VPWR .* lies on an hd VGND rail" "$d/rails.txt"; then
    echo "block_damage: rails_dblrows: the rail check failed, but not on VPWR followpins over VGND rails"; exit 0
  fi
  verdict $rc "the rail check" ;;
lvs_vref_swap)
  need "$src/$top.gds" "$src/$top.routed.v"
  ln -s "$src/$top.gds" "$d/$top.gds"
  tclsh "$cases/block_vref_swap.tcl" "$src/$top.routed.v" "$d/$top.routed.v" || exit 2
  NWB_OUT=$d "$flow/block.sh" "$NW_ROOT/blocks/dense/block.cfg" lvs
  rc=$?; grep -h "^lvs:" "$d/lvs.log"
  verdict $rc "LVS" ;;
vref_overload)
  need "$src/$top.v"
  tclsh "$cases/block_vref_merge.tcl" "$src/$top.v" "$d/$top.v" || exit 2
  tclsh "$flow/vrefload.tcl" "$d/$top.v" > "$d/vref.txt"
  rc=$?; grep -v "^vrefload: ok" "$d/vref.txt"
  if [ $rc -eq 1 ] && ! grep -q "which serves at most" "$d/vref.txt"; then
    echo "block_damage: vref_overload: the check failed, but not on the generator's load"; exit 0
  fi
  verdict $rc "the V_REF load check" ;;
drc_sliver)
  need "$src/$top.gds"
  python3 "$cases/block_drc_sliver.py" "$src/$top.gds" "$d/$top.gds" "$top" || exit 2
  NWB_OUT=$d "$flow/block.sh" "$NW_ROOT/blocks/dense/block.cfg" drc
  rc=$?; grep -h "^drc: total" "$d/drc.log"
  # caught for the right reason: the sliver's rules among the items
  if [ $rc -eq 1 ] && ! grep -qE "^drc: (m1\.1|m1\.2) " "$d/drc.log"; then
    echo "block_damage: drc_sliver: the deck reported items, but no m1.1/m1.2 at the sliver"; exit 0
  fi
  verdict $rc "the kit's KLayout deck" ;;
survive_swap)
  need "$src/$top.v" "$src/$top.routed.v"
  tclsh "$cases/block_swap_master.tcl" "$src/$top.routed.v" "$d/$top.routed.v" || exit 2
  tclsh "$flow/survive.tcl" "$src/$top.v" "$d/$top.routed.v"
  verdict $? "the survival check" ;;
vtools_pgpin)
  need "$src/$top.v" "$NW_ROOT/lib/newswing__tt_025C_1v80.lib"
  tclsh "$cases/lib_vref_pgpin.tcl" "$NW_ROOT/lib/newswing__tt_025C_1v80.lib" "$d/newswing.lib" || exit 2
  "$flow/vref_read.sh" "$src/$top.v" "$top" "$d/newswing.lib" "$d"
  verdict $? "the V_REF tool check" ;;
keep_bare)
  need "$NW_BUILD/blocks/keep/keep.v" "$NW_ROOT/lib/newswing__tt_025C_1v80.lib"
  # the Liberty as an ordinary library would give it (no dont_use, no level
  # shifters, plain functions) and no dont_touch in the flow
  tclsh "$flow/libpatch.tcl" "$NW_ROOT/lib/newswing__tt_025C_1v80.lib" "$d/bare.lib" bare || exit 2
  NWK_NETLIST=$NW_BUILD/blocks/keep/keep.v NWK_TOP=dense NWK_LIB=$d/bare.lib \
    NWK_OUT=$d NWK_PROTECT=none NWK_SKIP_PIN_SWAP=1 \
    openroad -exit -no_init -threads 1 "$flow/keep.tcl" > "$d/keep.log" 2>&1
  rc=$?; grep -E "^keep" "$d/keep.log" | head -20
  # a crash (e.g. the resizer's pin swap on a bad Liberty function) is not a catch
  [ $rc -le 1 ] || rc=2
  if [ $rc -eq 1 ] && ! grep -qE "^keep:     .*( removed$| -> )" "$d/keep.log"; then
    echo "block_damage: keep_bare: keep.tcl failed, but on no removed or swapped newswing instance"; exit 0
  fi
  verdict $rc "the resizer/CTS survival test" ;;
*) echo "usage: block_damage.sh rails_moved|rails_dblrows|lvs_vref_swap|vref_overload|drc_sliver|survive_swap|vtools_pgpin|keep_bare" >&2; exit 2 ;;
esac
