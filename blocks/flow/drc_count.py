"""Count the items of a KLayout DRC report (.lyrdb).
   python3 drc_count.py REPORT.lyrdb [SUMMARY.txt]
Prints one line per item (category, cell, where) and the total by category;
exits 1 if there is any item, 2 if the report is missing or unreadable."""
import sys
import xml.etree.ElementTree as ET
from collections import Counter
if len(sys.argv) < 2:
    sys.exit("usage: drc_count.py REPORT.lyrdb [SUMMARY.txt]")
try:
    root = ET.parse(sys.argv[1]).getroot()
except (OSError, ET.ParseError) as e:
    print("drc: cannot read report %s: %s" % (sys.argv[1], e))
    sys.exit(2)
items = list(root.iter('item'))
for i in items[:200]:
    print("drc:", (i.findtext('category') or '').strip("'"), "in", i.findtext('cell'),
          " ".join((v.text or "")[:120] for v in i.iter('value')))
c = Counter((i.findtext('category') or '').strip("'") for i in items)
line = "drc: total %d %s" % (len(items), dict(sorted(c.items())))
print(line)
if len(sys.argv) > 2:
    with open(sys.argv[2], "w") as f:
        f.write("klayout_items %d\n" % len(items))
        for k, v in sorted(c.items()):
            f.write("klayout %s %d\n" % (k, v))
sys.exit(1 if items else 0)
