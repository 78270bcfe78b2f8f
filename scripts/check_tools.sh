#!/bin/bash
# Set-up check run by `make`: every tool and kit file the flow uses.
# A missing tool is installed from Debian's packages (or the Python module
# from PyPI) when this machine can; otherwise one clear line names it and
# the build stops.
miss=0
declare -A deb=( [magic]=magic [netgen]=netgen-lvs [ngspice]=ngspice [klayout]=klayout
                 [iverilog]=iverilog [vvp]=iverilog [tclsh]=tcl [python3]=python3 )
try_apt() {
  [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1 || return 1
  apt-get install -y -q "$1" >/dev/null 2>&1
}
for t in magic netgen ngspice klayout iverilog vvp tclsh python3 openroad; do
  command -v $t >/dev/null 2>&1 && continue
  if [ -n "${deb[$t]:-}" ] && try_apt "${deb[$t]}" && command -v $t >/dev/null 2>&1; then
    echo "newswing: installed $t (Debian package ${deb[$t]})"
  else
    echo "newswing: missing tool: $t (install it or put it on PATH)" >&2; miss=1
  fi
done
if ! python3 -c "import klayout.db" 2>/dev/null; then
  if python3 -m pip install -q klayout >/dev/null 2>&1 && python3 -c "import klayout.db" 2>/dev/null; then
    echo "newswing: installed the Python module klayout (PyPI)"
  else
    echo "newswing: missing Python module klayout (python3 -m pip install klayout)" >&2; miss=1
  fi
fi
k=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}
for f in libs.tech/magic/${PDK:-sky130A}.magicrc libs.tech/netgen/${PDK:-sky130A}_setup.tcl \
         libs.tech/klayout/drc/${PDK:-sky130A}_mr.drc libs.tech/combined/sky130.lib.spice \
         libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag; do
  [ -e "$k/$f" ] || { echo "newswing: missing kit file: $k/$f (set PDK_ROOT and PDK)" >&2; miss=1; }
done
exit $miss
