#!/bin/sh
# The kit's KLayout DRC deck (sky130A_mr.drc, feol + beol + offgrid) on a GDS.
# usage: drc_klayout.sh GDS TOPCELL REPORT.lyrdb
# Prints the error count; exits 1 when the deck reports errors or when no
# report was written (klayout exits 0 even then).
set -u
gds=$(realpath "$1"); top=$2; rpt=$(realpath -m "$3")
deck=$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "newswing: KLayout deck $deck not found" >&2; exit 2; }
[ -f "$gds" ] || { echo "newswing: no GDS $gds" >&2; exit 2; }
rm -f "$rpt"
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rpt" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr=${NW_KLAYOUT_THREADS:-2} \
    > "$rpt.log" 2>&1
[ -s "$rpt" ] || { echo "newswing: KLayout wrote no report for $top (see $rpt.log)" >&2; exit 1; }
n=$(grep -c "<item>" "$rpt")
# summary by rule
python3 - "$rpt" <<'PY' > "${rpt%.lyrdb}.txt"
import sys, xml.etree.ElementTree as ET
from collections import Counter
t = ET.parse(sys.argv[1]).getroot()
c = Counter(i.findtext('category').strip("'") for i in t.iter('item'))
for k, v in sorted(c.items()): print(v, k)
print("total", sum(c.values()))
PY
echo "klayout drc $top: $n errors"
[ "$n" -eq 0 ] || { echo "newswing: KLayout DRC: $n errors in $top (see ${rpt%.lyrdb}.txt)" >&2; exit 1; }
