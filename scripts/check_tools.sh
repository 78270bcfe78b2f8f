#!/bin/sh
# One clear line per missing tool or kit piece; exit 1 if anything is missing.
miss=0
for t in magic netgen ngspice klayout tclsh python3 yosys openroad sta; do
  command -v $t >/dev/null 2>&1 || { echo "newswing: missing tool: $t (install it or put it on PATH)" >&2; miss=1; }
done
k=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}
for f in libs.tech/magic/${PDK:-sky130A}.magicrc libs.tech/netgen/${PDK:-sky130A}_setup.tcl \
         libs.tech/klayout/drc/${PDK:-sky130A}_mr.drc libs.tech/combined/sky130.lib.spice \
         libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag; do
  [ -e "$k/$f" ] || { echo "newswing: missing kit file: $k/$f (set PDK_ROOT/PDK)" >&2; miss=1; }
done
exit $miss
