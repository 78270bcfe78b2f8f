#!/bin/bash
# ngspice in batch on one deck, run in the deck's folder; the output goes to
# LOG (default DECK.log).  Every bench of the project runs ngspice through
# this script.
#
# When a transient stops with "Timestep too small" (ngspice's Newton
# iteration fails at one time point and the step is cut to nothing: seen on
# the extracted cells at input breakpoints, where the same deck runs through
# with other time points; the models' .spiceinit sets chgtol 1e-16, which
# avoids it on every bench seen), the deck runs again with the solver set
# differently, first Gear integration, then ngspice's default charge
# tolerance; nothing about the circuit, its sources or its measurements
# changes.  The log then starts with a line saying which
# settings gave it.  Exit status: ngspice's, of the last run.
# With NW_NGSPICE_TIMES set, a line "<seconds> <deck>" is appended to that
# file for every run (profiling the benches).
#   usage: checks/ngspice.sh DECK [LOG]
deck=$1; log=${2:-$1.log}
t0=$(date +%s%N)
times() { [ -n "${NW_NGSPICE_TIMES:-}" ] && echo "$(( ($(date +%s%N) - t0) / 1000000 )) $dir/$base" >> "$NW_NGSPICE_TIMES"; return 0; }
[ -f "$deck" ] || { echo "newswing: ngspice.sh: no deck $deck" >&2; exit 2; }
dir=$(dirname "$deck"); base=$(basename "$deck")
case $log in /*) ;; *) log=$PWD/$log ;; esac
cd "$dir" || exit 2
ngspice -b "$base" > "$log" 2>&1
rc=$?
grep -q "Timestep too small" "$log" || { times; exit $rc; }
at=$(grep -m1 -o "Timestep too small; time = [^,]*" "$log" | sed 's/.*= //')
for opt in ".options method=gear" ".options chgtol=1e-14"; do
  retry=".${base%.*}.retry.${base##*.}"
  { head -n 1 "$base"; echo "$opt"; tail -n +2 "$base"; } > "$retry"
  ngspice -b "$retry" > "$log.tmp" 2>&1
  rc=$?
  { echo "* newswing: rerun with '$opt': the first run's time step collapsed at t = $at s"; cat "$log.tmp"; } > "$log"
  rm -f "$log.tmp" "$retry"
  grep -q "Timestep too small" "$log" || { times; exit $rc; }
done
times
exit $rc
