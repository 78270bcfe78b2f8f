"""No newswing cell is a kit cell: KLayout XOR of diffusion, poly and met1.

usage: python3 kitxor.py KIT.gds CELL.gds...

Every newswing cell, and each of its two hd-row halves (the upper one
mirrored back), is compared with every sky130_fd_sc_hd cell of the same width:
both are clipped to their boundaries, moved to the origin, and diff (65/20),
poly (66/20) and met1 (68/20) are XORed.  A comparison whose XOR is empty on all three layers means the
cell (or a half of it) equals a kit cell: that is reported and the check
fails.  Prints the number of comparisons made.
"""
import sys
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (68, 20)]
ROW = 2720  # nm, one hd row


def regions(ly, cell, window=None, mirror=False):
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        if window is not None:
            r = r & db.Region(window)
            r.move(0, -window.bottom)
            if mirror:
                r.transform(db.Trans(db.Trans.M0, db.Vector(0, ROW)))
        out.append(r.merged())
    return out


def boundary(ly, cell):
    """The cell boundary: Magic writes 235/4, the kit's GDS has 236/0."""
    for l, d in ((235, 4), (236, 0)):
        li = ly.find_layer(l, d)
        if li is not None:
            b = db.Region(cell.begin_shapes_rec(li)).bbox()
            if not b.empty():
                return b
    return cell.bbox()


kit = db.Layout()
kit.read(sys.argv[1])
kitcells = {}
for c in kit.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    b = boundary(kit, c)
    kitcells.setdefault(b.width(), []).append((c.name, b, None))

n = 0
equal = []
for f in sys.argv[2:]:
    ly = db.Layout()
    ly.read(f)
    top = ly.top_cell()
    b = boundary(ly, top)
    views = [("whole", regions(ly, top, db.Box(0, 0, b.width(), b.height())), b.height())]
    views.append(("lower row", regions(ly, top, db.Box(0, 0, b.width(), ROW)), ROW))
    views.append(("upper row", regions(ly, top, db.Box(0, ROW, b.width(), 2 * ROW), mirror=True), ROW))
    for name, kb, _ in kitcells.get(b.width(), []):
        kc = kit.cell(name)
        kr = regions(kit, kc, db.Box(0, 0, kb.width(), kb.height()))
        for vname, vr, h in views:
            if h != kb.height():
                continue
            n += 1
            if all((a ^ k).is_empty() for a, k in zip(vr, kr)):
                equal.append(f"{top.name} ({vname}) equals {name} in diff, poly and met1")
for e in equal:
    print(e)
print(f"kit XOR: {n} comparisons, {len(equal)} equal")
sys.exit(1 if equal else 0)
