#!/bin/bash
# nw_demo through OpenROAD-flow-scripts with the newswing recipe
# (blocks/orfs/config.mk), then our checks on the result: the kit's KLayout
# deck, Magic extraction + netgen LVS (the flow's own `make lvs` does not
# work as installed), the rail check, the V_REF load check, and every
# newswing instance of the synthesized netlist still there after the flow.
#
#   blocks/orfs/run.sh                    ORFS from scratch, then the checks
#   blocks/orfs/run.sh check              the checks only (on the last ORFS run)
#   blocks/orfs/run.sh damage_rows        damaged recipe: the platform's own
#                                         pdn.tcl (double rows not hidden); the
#                                         rail check must fail (exit 1 = caught)
#
# Output under $NW_BUILD/orfs: work/ (ORFS WORK_HOME: logs, reports,
# results), check/ (the checks' inputs and logs), orfs.txt (figures).
# Environment: NW_ROOT, NW_BUILD (views and schematics built there),
# FLOW_HOME, PDK_ROOT, NW_ORFS_LIB (Liberty; default lib/newswing__tt_025C_1v80.lib).
# Exits 1 if ORFS or a check fails, 2 if something needed is missing.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export NW_ROOT=${NW_ROOT:-$root}
export NW_BUILD=${NW_BUILD:-$root/build}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_WAIT_POLICY=PASSIVE
mode=${1:-all}
case $mode in all|check|damage_rows) ;; *) echo "usage: run.sh [all|check|damage_rows]" >&2; exit 2;; esac
out=$NW_BUILD/orfs
extra=()
target=
if [ "$mode" = damage_rows ]; then
  # through placement only: the rail check reads the placed cells and the
  # power grid's followpins, both there after placement (routing adds
  # nothing it reads)
  out=$NW_BUILD/damaged/orfs_rows
  extra=(PDN_TCL=$FLOW_HOME/platforms/sky130hd/pdn.tcl POST_PDN_TCL=)
  target=place
fi
work=$out/work
chk=$out/check
top=nw_demo
res=$work/results/sky130hd/$top/base
for t in make openroad yosys klayout magic netgen tclsh; do
  command -v $t >/dev/null 2>&1 || { echo "orfs: missing tool: $t" >&2; exit 2; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "orfs: no OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME" >&2; exit 2; }
lib=${NW_ORFS_LIB:-$NW_ROOT/lib/newswing__tt_025C_1v80.lib}
[ -f "$lib" ] || { echo "orfs: no Liberty $lib" >&2; exit 2; }
cells=$(for f in "$NW_ROOT"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || echo "$b"; done)
for c in $cells; do
  for f in "$NW_BUILD/lef/$c.lef" "$NW_BUILD/gds/$c.gds" "$NW_BUILD/sch/$c.spice"; do
    [ -f "$f" ] || { echo "orfs: missing $f (make views)" >&2; exit 2; }
  done
done
mkdir -p "$out"

if [ "$mode" != check ]; then
  # V_REF must be an ordinary pin of the Liberty cells (Yosys rejects a
  # connection to a pg_pin); a Liberty that still declares it a pg_pin is
  # used through a converted copy, and the run says so
  if grep -q "pg_pin *( *V_REF *)" "$lib"; then
    echo "orfs: NOTE: $lib declares V_REF as a pg_pin; using a copy with V_REF an ordinary pin"
    tclsh "$NW_ROOT/blocks/flow/libpatch.tcl" "$lib" "$out/newswing_vref_pin.lib" || exit 2
    lib=$out/newswing_vref_pin.lib
  fi
  rm -rf "$work"; mkdir -p "$work"
  t0=$(date +%s)
  # the cells' LEFs and GDS from the build tree (the same views the block
  # flow uses); config.mk's defaults are the committed lef/ and build/gds
  # ORFS is a make of its own: not a sub-make of ours (our -k / jobserver
  # flags break its grouped targets: "No rule to make target 2_1_floorplan.sdc")
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
       NW_ROOT="$NW_ROOT" NW_LIB="$lib" NW_LEF_DIR="$NW_BUILD/lef" NW_GDS_DIR="$NW_BUILD/gds" \
       NUM_CORES=${NWB_THREADS:-2} "${extra[@]}" $target > "$out/orfs.log" 2>&1
  rc=$?
  echo "orfs: ORFS make exit $rc in $(( $(date +%s) - t0 )) s (log $out/orfs.log)"
  if [ $rc -ne 0 ]; then
    grep -hE "ERROR|Error" "$out/orfs.log" | head -8
    # a damaged recipe must get through ORFS for its check to catch anything
    [ "$mode" = damage_rows ] && exit 2
    exit 1
  fi
  # the flow's own figures
  grep -E "^[0-9]_[0-9a-z_]+ +[0-9]+ +[0-9]+ " "$out/orfs.log" | tail -20
fi

rm -rf "$chk"; mkdir -p "$chk"
if [ "$mode" = damage_rows ]; then
  [ -f "$res/3_place.odb" ] || { echo "orfs: no $res/3_place.odb" >&2; exit 2; }
  echo "read_db $res/3_place.odb; write_def $chk/$top.def" > "$chk/write_def.tcl"
  openroad -exit -no_init "$chk/write_def.tcl" > "$chk/write_def.log" 2>&1 || { tail -3 "$chk/write_def.log"; exit 2; }
  NWB_OUT=$chk "$NW_ROOT/blocks/flow/block.sh" "$here/block.cfg" rails
  rc=$?
  grep -m3 "FOLLOWPIN VPWR .* lies on an hd VGND rail" "$chk/rails.txt"
  if [ $rc -eq 1 ] && ! grep -q "FOLLOWPIN VPWR .* lies on an hd VGND rail" "$chk/rails.txt"; then
    echo "orfs: damage_rows: the rail check failed, but not on VPWR followpins over VGND rails"; exit 0
  fi
  exit $rc
fi
for f in 6_final.gds 6_final.def 6_final.odb 1_2_yosys.v; do
  [ -f "$res/$f" ] || { echo "orfs: no $res/$f (run ORFS first)" >&2; exit 2; }
done
cp "$res/6_final.gds" "$chk/$top.gds"
# the block's pins are metal too: onto the drawing layers the DRC reads
klayout -zz -rd gds="$chk/$top.gds" -r "$NW_ROOT/blocks/flow/pins_to_drawing.py" || exit 2
cp "$res/6_final.def" "$chk/$top.def"
cp "$res/1_2_yosys.v" "$chk/$top.v"
# the routed netlist with supplies, taps and fill, for LVS
cat > "$chk/write_v.tcl" <<TCL
read_db $res/6_final.odb
write_verilog -include_pwr_gnd $chk/$top.routed.v
TCL
openroad -exit -no_init "$chk/write_v.tcl" > "$chk/write_v.log" 2>&1 || { tail -3 "$chk/write_v.log"; exit 1; }
NWB_OUT=$chk "$NW_ROOT/blocks/flow/block.sh" "$here/block.cfg" vref drc lvs rails survive
