"""Which instances a KLayout DRC item of a block touches: for each item of
the report, the instances of the DEF whose outline comes within 0.3 um of
the item's first point; then a count per (rule, master).  A diagnostic for
the drc step, not a check.
   python3 blocks/flow/drc_where.py REPORT.lyrdb DEF LEF...
Exit 0 always (2 on bad input)."""
import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter

if len(sys.argv) < 4:
    sys.exit("usage: drc_where.py REPORT.lyrdb DEF LEF...")
NEAR = 0.3
try:
    items = list(ET.parse(sys.argv[1]).getroot().iter('item'))
    d = open(sys.argv[2]).read()
    sizes = {}
    for f in sys.argv[3:]:
        for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", open(f).read(), re.S):
            sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)))
except (OSError, ET.ParseError) as e:
    print("drc_where: %s" % e)
    sys.exit(2)
dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
comps = d[d.index("\nCOMPONENTS"):d.index("\nEND COMPONENTS")]
insts = []
for m in re.finditer(r"- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", comps):
    if m.group(2) in sizes and "fill" not in m.group(2) and "tap" not in m.group(2):
        w, h = sizes[m.group(2)]
        x, y = int(m.group(3)) / dbu, int(m.group(4)) / dbu
        insts.append((m.group(1), m.group(2), x, y, x + w, y + h))
count = Counter()
for it in items:
    rule = (it.findtext('category') or '').strip("'")
    v = " ".join(x.text or "" for x in it.iter('value'))
    pt = re.search(r"(-?[\d.]+),(-?[\d.]+)", v)
    if not pt:
        continue
    px, py = float(pt.group(1)), float(pt.group(2))
    near = [(n, mst) for n, mst, x0, y0, x1, y1 in insts
            if x0 - NEAR <= px <= x1 + NEAR and y0 - NEAR <= py <= y1 + NEAR]
    print("drc_where: %s at (%.3f, %.3f): %s" % (rule, px, py, ", ".join("%s (%s)" % x for x in near) or "-"))
    for _, mst in near:
        if not mst.startswith("sky130_fd_sc_hd__"):
            count[(rule, mst)] += 1
print("drc_where: " + (", ".join("%s %s %d" % (r, m, c) for (r, m), c in sorted(count.items())) or "no newswing instance at an item"))
