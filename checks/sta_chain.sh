#!/bin/bash
# checks/sta_chain.sh LIB [NETLIST]: OpenSTA times the domino chain
# (checks/sta_chain.tcl; NETLIST defaults to tests/cases/domino_chain.v).
lib=$1; here=$(dirname "$0")
net=${2:-$here/../tests/cases/domino_chain.v}
[ -f "$net" ] || { echo "newswing: no netlist $net"; exit 2; }
[ -f "$lib" ] || { echo "newswing: no Liberty file $lib"; exit 2; }
command -v sta > /dev/null || { echo "newswing: sta (OpenSTA) is not on PATH"; exit 2; }
out=$(LIB=$lib NETLIST=$net sta -no_init -no_splash -exit "$here/sta_chain.tcl" 2>&1)
rc=$?
echo "$out"
echo "$out" | grep -q "^checks found 5, failing 0" && [ $rc -eq 0 ] || { echo "newswing: the domino chain does not time cleanly"; exit 1; }
