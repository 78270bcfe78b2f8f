#!/bin/bash
# The Braun blocks' steps beyond the block flow (blocks/flow/block.sh does
# netlist, vref, pnr, gds, drc (KLayout), lvs, rails, survive):
#
#   blocks/braun/run.sh STYLE STEP [ARGS...]
#     flow STEP...         blocks/flow/block.sh blocks/braun/block.cfg STEP...
#     drc                  the block flow's KLayout deck, then Magic drc(full)
#                          of the merged GDS (blocks/braun/drc_magic.tcl)
#     pex                  Magic extraction with parasitics (blocks/braun/pex.tcl)
#     bench KIND CORNER PERIOD PROGRAM   blocks/braun/bench.tcl into
#                          $out/bench/KIND.PROGRAM.CORNER.PERIOD
#     dmglvs               LVS of the extraction with a[1] and a[2] swapped
#                          against the golden netlist (must fail)
#     sta CORNER           OpenRCX parasitics + OpenSTA, max clock frequency
#     fmax CORNER          the highest frequency at which the extracted block
#                          still gives every product of the sweep
# Exit 0 pass, 1 a check failed, 2 could not run.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
[ $# -ge 2 ] || { echo "usage: blocks/braun/run.sh STYLE STEP [ARGS...]" >&2; exit 2; }
style=$1; step=$2; shift 2
case " dom rjb ssd ssdv hd " in *" $style "*) ;; *) echo "braun: unknown style '$style' (dom rjb ssd ssdv hd)" >&2; exit 2;; esac
export NW_ROOT=${NW_ROOT:-$root} NW_BUILD=${NW_BUILD:-$root/build}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE BRAUN_STYLE=$style
export NWB_TOP=braun_$style NWB_OUT=${NWB_OUT:-$NW_BUILD/blocks/braun_$style}
top=$NWB_TOP out=$NWB_OUT
pdk=$PDK_ROOT/sky130A
. "$root/blocks/flow/magic_steps.sh"
need() { [ -e "$1" ] || { echo "braun: missing $1${2:+ ($2)}" >&2; exit 2; }; }
corner_libs() {
  # our Liberty (committed) and the kit's hd Liberty nearest the corner: the
  # kit has no ss_100C_1v80, ss_100C_1v60 is the nearest it serves
  local c=$1 hdc=$1
  [ "$c" = ss_100C_1v80 ] && hdc=ss_100C_1v60
  need "$root/lib/newswing__$c.lib"
  echo "$root/lib/newswing__$c.lib $pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$hdc.lib"
}

case $step in
  flow) exec "$root/blocks/flow/block.sh" "$here/block.cfg" "$@" ;;
  drc) nwb_drc "$here/block.cfg"; exit $? ;;
  pex) nwb_pex; exit $? ;;
  bench)
    [ $# -eq 4 ] || { echo "usage: run.sh STYLE bench KIND CORNER PERIOD PROGRAM" >&2; exit 2; }
    exec tclsh "$here/bench.tcl" "$style" "$1" "$2" "$3" "$4" "$out/bench/$1.$4.$2.$3" ;;
  dmglvs)
    need "$out/$top.ext.spice" "run the lvs step"
    need "$out/$top.routed.v" "run the pnr step"
    d=$out/dmg_lvs; rm -rf "$d"; mkdir -p "$d"
    tclsh "$here/damage.tcl" "$top" "$out/$top.ext.spice" "$d/$top.ext.spice" || exit 2
    cells=$(for f in "$NW_ROOT"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || echo "$b"; done | tr '\n' ' ')
    ( cd "$d" && NWB_OUT=$d NWB_CELLS="$cells" NWB_VERILOG=$out/$top.routed.v netgen -batch source "$root/blocks/flow/lvs.tcl" > netgen.log 2>&1 ) || exit 2
    exec "$root/blocks/flow/lvs_verdict.sh" "$d/$top.lvs.rpt" ;;
  sta)
    [ $# -eq 1 ] || { echo "usage: run.sh STYLE sta CORNER" >&2; exit 2; }
    need "$out/$top.odb" "run the pnr step"
    [ -f "$out/$top.spef" ] && [ "$out/$top.spef" -nt "$out/$top.odb" ] || \
      openroad -exit -no_init "$here/spef.tcl" > "$out/spef.log" 2>&1 || { tail -5 "$out/spef.log"; exit 1; }
    libs=$(corner_libs "$1") || exit 2
    BRAUN_TOP=$top BRAUN_NETLIST=$out/$top.v BRAUN_LIBS="$libs" BRAUN_SPEF=$out/$top.spef BRAUN_OUT=$out/sta.$1.txt \
      sta -no_init -no_splash -exit "$here/sta.tcl" > "$out/sta.$1.log" 2>&1
    rc=$?; cat "$out/sta.$1.txt" 2>/dev/null || tail -5 "$out/sta.$1.log"
    exit $rc ;;
  fmax)
    [ $# -eq 1 ] || { echo "usage: run.sh STYLE fmax CORNER" >&2; exit 2; }
    exec tclsh "$here/fmax.tcl" "$style" "$1" "$out/fmax.$1.txt" ;;
  *) echo "braun: unknown step '$step'" >&2; exit 2 ;;
esac
