"""Which cells a PDN via stack lands on: for every met4 strap crossing a met1
rail, the met1-met4 stack puts a met2 and a met3 pad on the rail (about
1.54 x 0.37 um, centred on the crossing); list every newswing instance whose
LEF met2/met3 shapes (pins and OBS) overlap such a pad.  A diagnostic for
LVS failures (the short it makes is only seen by LVS), not a check.
   python3 blocks/flow/pdn_hits.py DEF CELL_LEF...
Prints one line per hit and a count per master; exit 0 always (2 on bad input)."""
import re
import sys
from collections import Counter

if len(sys.argv) < 3:
    sys.exit("usage: pdn_hits.py DEF CELL_LEF...")
PAD_W, PAD_H = 1.54, 0.37


def lef_shapes(path):
    t = open(path).read()
    out = {}
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1", t, re.S):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        rects, layer = [], None
        for line in body.splitlines():
            lm = re.match(r"\s*LAYER (\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
            if rm and layer in ("met2", "met3"):
                rects.append((layer,) + tuple(map(float, rm.groups())))
        out[name] = (float(size.group(1)), float(size.group(2)), rects)
    return out


masters = {}
for f in sys.argv[2:]:
    try:
        masters.update(lef_shapes(f))
    except OSError as e:
        print("pdn_hits: %s" % e)
        sys.exit(2)
try:
    d = open(sys.argv[1]).read()
except OSError as e:
    print("pdn_hits: %s" % e)
    sys.exit(2)
dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
sn = d[d.index("\nSPECIALNETS"):d.index("\nEND SPECIALNETS")]
straps = [int(m.group(1)) / dbu for m in re.finditer(r"met4 \d+ \+ SHAPE STRIPE \( (-?\d+) \S+ \) \( \S+ \S+ \)", sn)]
rails = sorted({int(m.group(1)) / dbu for m in re.finditer(r"met1 \d+ \+ SHAPE FOLLOWPIN \( \S+ (-?\d+) \)", sn)})
comps = d[d.index("\nCOMPONENTS"):d.index("\nEND COMPONENTS")]
hits = Counter()
for m in re.finditer(r"- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", comps):
    inst, mst, x, y, o = m.group(1), m.group(2), int(m.group(3)) / dbu, int(m.group(4)) / dbu, m.group(5)
    if mst not in masters:
        continue
    w, h, rects = masters[mst]
    for layer, x0, y0, x1, y1 in rects:
        if o in ("FN", "S"):
            x0, x1 = w - x1, w - x0
        if o in ("FS", "S"):
            y0, y1 = h - y1, h - y0
        X0, X1, Y0, Y1 = x + x0, x + x1, y + y0, y + y1
        for sx in straps:
            if not (X0 < sx + PAD_W / 2 and X1 > sx - PAD_W / 2):
                continue
            for ry in rails:
                if Y0 < ry + PAD_H / 2 and Y1 > ry - PAD_H / 2:
                    print("pdn_hits: %s (%s) %s (%.3f %.3f %.3f %.3f) under the stack at x=%.2f y=%.2f"
                          % (inst, mst, layer, X0, Y0, X1, Y1, sx, ry))
                    hits[mst] += 1
print("pdn_hits: %d straps, %d rails; %s" % (len(straps), len(rails),
      ", ".join("%s %d" % kv for kv in sorted(hits.items())) or "no cell shape under a via stack"))
