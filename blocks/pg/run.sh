#!/bin/bash
# The power-gated block's steps beyond the block flow (blocks/flow/block.sh
# does netlist, vref, pnr, gds, drc (KLayout), lvs, rails, survive):
#
#   blocks/pg/run.sh STEP [ARGS...]
#     flow STEP...          blocks/flow/block.sh blocks/pg/block.cfg STEP...
#     drc                   the block flow's KLayout deck, then Magic drc(full)
#     pex                   Magic extraction with parasitics (blocks/braun/pex.tcl)
#     bench CORNER PROGRAM  blocks/pg/bench.tcl into $out/bench/PROGRAM.CORNER
# PG_HEADER / PG_NHEADERS (blocks/pg/block.cfg) choose the block.
# Exit 0 pass, 1 a check failed, 2 could not run.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
[ $# -ge 1 ] || { echo "usage: blocks/pg/run.sh STEP [ARGS...]" >&2; exit 2; }
step=$1; shift
export NW_ROOT=${NW_ROOT:-$root} NW_BUILD=${NW_BUILD:-$root/build}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE
export PG_HEADER=${PG_HEADER:-hdr_hvt_8} PG_NHEADERS=${PG_NHEADERS:-8}
case $PG_HEADER in hdr_hvt_4|hdr_hvt_8) ;; *) echo "pg: unknown header '$PG_HEADER' (hdr_hvt_4, hdr_hvt_8)" >&2; exit 2;; esac
export NWB_TOP=pg_braun NWB_OUT=${NWB_OUT:-$NW_BUILD/blocks/pg_braun_${PG_NHEADERS}x${PG_HEADER#hdr_hvt_}}
top=$NWB_TOP out=$NWB_OUT
pdk=$PDK_ROOT/sky130A
. "$root/blocks/flow/magic_steps.sh"

case $step in
  flow) exec "$root/blocks/flow/block.sh" "$here/block.cfg" "$@" ;;
  drc) nwb_drc "$here/block.cfg"; exit $? ;;
  pex) nwb_pex; exit $? ;;
  bench)
    [ $# -eq 2 ] || { echo "usage: blocks/pg/run.sh bench CORNER quick|full|swap" >&2; exit 2; }
    exec tclsh "$here/bench.tcl" "$out" "$1" "$2" "$out/bench/$2.$1" ;;
  *) echo "pg: unknown step '$step' (flow, drc, pex, bench)" >&2; exit 2 ;;
esac
