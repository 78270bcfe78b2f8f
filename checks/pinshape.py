"""Geometric half of the LEF check (KLayout Python API).

usage: python3 pinshape.py CELL.gds CELL PINS.txt
PINS.txt lines: <pin> <layer> <x1> <y1> <x2> <y2>   (LEF port rectangles, um)

For every pin and layer:
  - the LEF shape must equal the layout's pin shape (the pin-purpose shape
    under the pin's label, written by Magic from the port label, plus what
    Magic adds: the pin's drawn shape outside the cell boundary): XOR empty;
  - the pin shape must lie on drawn geometry of its layer.
Prints one line per mismatch; exit 1 if any.
"""
import sys
import klayout.db as db

LAYERS = {"li1": (67, 20, 67, 16), "met1": (68, 20, 68, 16), "met2": (69, 20, 69, 16),
          "nwell": (64, 20, 64, 16), "pwell": (64, 44, 122, 16)}

gds, cell, pinfile = sys.argv[1:4]
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    print(f"newswing: no cell {cell} in {gds}")
    sys.exit(1)
dbu = ly.dbu


def region(l, d):
    li = ly.find_layer(l, d)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def texts(l):
    out = {}
    for lay in (ly.find_layer(l, 5), ly.find_layer(l, 59)):
        if lay is None:
            continue
        for s in top.shapes(lay).each():
            if s.is_text():
                out.setdefault(s.text.string, []).append(s.text.trans.disp)
    return out


pins = {}
for line in open(pinfile):
    w = line.split()
    if len(w) != 6:
        continue
    p, lay = w[0], w[1]
    x1, y1, x2, y2 = (round(float(v) / dbu) for v in w[2:])
    pins.setdefault((p, lay), db.Region()).insert(db.Box(x1, y1, x2, y2))

bad = 0
if region(235, 4).is_empty():
    print("the GDS has no cell boundary (235/4)")
    sys.exit(1)
for (p, lay), lef in sorted(pins.items()):
    if lay not in LAYERS:
        print(f"{p}: LEF layer {lay} not known to the check")
        bad += 1
        continue
    l, d, pl, pd = LAYERS[lay]
    probe = db.Region()
    for pt in texts(l).get(p, []):
        probe.insert(db.Box(pt, pt).enlarged(1))
    bound = region(235, 4)  # the cell boundary (Magic writes it from FIXED_BBOX)
    if probe.is_empty():
        # no label on this layer: Magic only adds the pin's drawn shapes
        # outside the cell boundary (li1 under a rail mcon, say)
        stray = (lef.merged() & bound) + (lef.merged() - region(l, d))
        if not stray.is_empty():
            print(f"{p}/{lay}: LEF shape without a {p} label on {lay} around {stray.bbox().to_dtype(dbu)}")
            bad += 1
        continue
    shape = region(pl, pd).interacting(probe)
    # Magic's `lef write -pinonly` also keeps, as pin, the part of the pin's
    # connected drawn shape that lies outside the cell boundary
    if lay != "pwell":
        outside = region(l, d).interacting(shape) - bound
        shape = (shape + outside).merged()
    x = lef.merged() ^ shape
    if not x.is_empty():
        print(f"{p}/{lay}: LEF shape differs from the layout's pin shape by {x.area() * dbu * dbu:.4f} um2 around {x.bbox().to_dtype(dbu)}")
        bad += 1
    if lay != "pwell":
        off = shape - region(l, d)
        if not off.is_empty():
            print(f"{p}/{lay}: pin shape not on drawn {lay} around {off.bbox().to_dtype(dbu)}")
            bad += 1
sys.exit(1 if bad else 0)
