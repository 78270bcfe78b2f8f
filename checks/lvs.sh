#!/bin/sh
# netgen LVS of a cell's Magic extraction against its hand-written schematic.
# usage: lvs.sh EXTRACTED.spice SCHEMATIC.spice CELL REPORT
# Pass = "Circuits match uniquely" for the top cell, no property errors and
# no pin mismatch.  Exits 1 otherwise.
set -u
ext=$1; sch=$2; cell=$3; rpt=$4
setup=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
for f in "$ext" "$sch" "$setup"; do [ -f "$f" ] || { echo "newswing: LVS input $f not found" >&2; exit 2; }; done
rm -f "$rpt"
netgen -batch lvs "$ext $cell" "$sch $cell" "$setup" "$rpt" > "$rpt.log" 2>&1
[ -s "$rpt" ] || { echo "newswing: netgen wrote no report for $cell (see $rpt.log)" >&2; exit 1; }
bad=""
# the last "Circuits match" verdict is the top cell's
verdict=$(grep -E "Circuits match uniquely|Netlists do not match|Circuits match with" "$rpt" | tail -1)
case "$verdict" in
  *"Circuits match uniquely"*) ;;
  *) bad="$bad no-unique-match" ;;
esac
grep -qi "property errors\|There were property errors\|Property errors were found" "$rpt" && bad="$bad property-errors"
grep -q "Netlists do not match" "$rpt" && bad="$bad netlists-differ"
grep -qi "failed pin matching\|Cells failed matching\|pin .* mismatch\|Top level cell failed pin matching" "$rpt" && bad="$bad pin-mismatch"
if [ -n "$bad" ]; then
  echo "newswing: LVS $cell failed:$bad (see $rpt)" >&2
  exit 1
fi
echo "lvs $cell: match"
