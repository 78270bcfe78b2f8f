#!/bin/bash
# The resizer/CTS survival test (blocks/flow/keep.tcl) on a small dense
# netlist (every logic cell twice, two of each V_REF generator) with the
# flow's protection (nw::dont_touch + nw::wrap_cts) and the shipped Liberty.
#   blocks/flow/keep.sh [LIB]        output in $NW_BUILD/blocks/keep
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
export NW_ROOT=${NW_ROOT:-$root}
export NW_BUILD=${NW_BUILD:-$root/build}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_WAIT_POLICY=PASSIVE
lib=${1:-$NW_ROOT/lib/newswing__tt_025C_1v80.lib}
out=$NW_BUILD/blocks/keep
mkdir -p "$out"
NWB_TOP=dense tclsh "$NW_ROOT/blocks/dense/netlist.tcl" "$out/keep.v" 8 2 2 || exit 2
t0=$SECONDS
NWK_NETLIST=$out/keep.v NWK_TOP=dense NWK_LIB=$lib NWK_OUT=$out NWK_PROTECT=dont_touch NWK_SKIP_PIN_SWAP=1 \
  openroad -exit -no_init -threads 1 "$NW_ROOT/blocks/flow/keep.tcl" > "$out/keep.log" 2>&1
rc=$?
grep -E "^keep|^newswing:|ERROR" "$out/keep.log"
echo "keep: $((SECONDS - t0)) s (log $out/keep.log)"
[ $rc -le 1 ] || { echo "keep: openroad ended with status $rc"; exit 1; }
exit $rc
