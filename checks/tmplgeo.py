"""Geometric half of the template check (KLayout Python API) on a cell's GDS.

usage: python3 tmplgeo.py CELL.gds CELL RULES
RULES: "key=value ..." from tech/template.tcl (checks/tmplchk.tcl passes them):
  w, h                   cell width and height (um)
  rails                  y of the rails, comma-separated
  band                   rail band half height: no internal met2, via1, met3,
                         via2 with |y - rail_y| < band (a pdngen met1..met4
                         via stack puts a met2 pad on a rail under a strap)
  npc_side               NPC clear of the left and right edges (npc.2 against
                         an hd neighbour whose NPC reaches its edge)
  vt_side, vt_edge       hvtp/lvtn clear of the side edges (vt_side: hd
                         neighbours draw hvtp to their edge) and of every edge
                         (vt_edge: half the spacing, against our own cells)
  hvtp_y                 y-range in which hd neighbours bring hvtp to the edge
  nsdm_edge, psdm_edge   the implant profile at the side edges, "y1:y2,y1:y2"
  impl_1                 implant spacing/width (nsdm.1 / psdm.1)
Prints one line per violation ("<rule>: ..."); exit 1 if any.
"""
import sys
import klayout.db as db

gds, cell = sys.argv[1:3]
R = dict(kv.split("=", 1) for kv in sys.argv[3].split())
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    print(f"newswing: no cell {cell} in {gds}")
    sys.exit(2)
dbu = ly.dbu


def u(v):
    return int(round(float(v) / dbu))


def um(v):
    return f"{v * dbu:.3f}"


def region(l, d):
    li = ly.find_layer(l, d)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def boxes(r):
    return [p.bbox() for p in r.each()]


W, H = u(R["w"]), u(R["h"])
BIG = u(10)
errs = []

# (b) rail bands: no met2 / via1 / met3 / via2 inside |y - rail| < band
band = u(R["band"])
for lname, (l, d) in {"met2": (69, 20), "via1": (68, 44), "met3": (70, 20), "via2": (69, 44)}.items():
    r = region(l, d)
    for ry in R["rails"].split(","):
        y = u(ry)
        hit = r & db.Region(db.Box(-BIG, y - band + 1, W + BIG, y + band - 1))
        for b in boxes(hit.merged()):
            errs.append(f"rail band: {lname} at x {um(b.left)}..{um(b.right)} y {um(b.bottom)}..{um(b.top)} "
                        f"within {R['band']} of the rail at y {ry} (a PDN via stack there would short it)")

# (a) NPC clear of the side edges
ns = u(R["npc_side"])
npc = region(95, 20)
for side, strip in (("left", db.Box(-BIG, -BIG, ns - 1, H + BIG)), ("right", db.Box(W - ns + 1, -BIG, W + BIG, H + BIG))):
    for b in boxes((npc & db.Region(strip)).merged()):
        d = b.left if side == "left" else W - b.right
        errs.append(f"npc side: NPC {um(d)} from the {side} edge (y {um(b.bottom)}..{um(b.top)}), "
                    f"needs {R['npc_side']} (npc.2 against an hd neighbour's NPC at its edge)")

# (c) threshold implants: hvtp / lvtn
vs, ve = u(R["vt_side"]), u(R["vt_edge"])
hy1, hy2 = (u(v) for v in R["hvtp_y"].split(":"))
for lname, (l, d) in {"hvtp": (78, 44), "lvtn": (125, 44)}.items():
    r = region(l, d)
    for b in boxes(r):
        dl, dr, db_, dt = b.left, W - b.right, b.bottom, H - b.top
        for dist, where in ((dl, "left"), (dr, "right")):
            need = ve
            # an hd neighbour brings hvtp to its edge over hvtp_y (both rows)
            if lname == "hvtp" and b.top > hy1 - vs and b.bottom < hy2 + vs:
                need = vs
            if dist < need:
                errs.append(f"{lname} edge: {lname} {um(dist)} from the {where} edge (y {um(b.bottom)}..{um(b.top)}), "
                            f"needs {um(need)} ({lname}.2 against a neighbour)")
        for dist, where in ((db_, "bottom"), (dt, "top")):
            if dist < ve:
                errs.append(f"{lname} edge: {lname} {um(dist)} from the {where} edge (x {um(b.left)}..{um(b.right)}), "
                            f"needs {R['vt_edge']} ({lname}.2 against a cell flipped across the rail)")

# (d) nsdm / psdm at the side edges: exactly the hd band profile, and no
# implant edge facing a side closer than impl_1 (an hd neighbour's band
# would be nearer than the implant spacing)
im = u(R["impl_1"])
for lname, (l, d), prof in (("nsdm", (93, 44), R["nsdm_edge"]), ("psdm", (94, 20), R["psdm_edge"])):
    r = region(l, d)
    want = db.Region()
    for iv in prof.split(","):
        a, b = (u(v) for v in iv.split(":"))
        want.insert(db.Box(0, a, 1, b))
    for side, x in (("left", 0), ("right", W - 1)):
        have = (r & db.Region(db.Box(x, -BIG, x + 1, H + BIG))).moved(-x, 0)
        w2 = want & db.Region(db.Box(0, 0, 1, H))
        h2 = have & db.Region(db.Box(0, 0, 1, H))
        for b in boxes((w2 ^ h2).merged()):
            errs.append(f"{lname} edge: at the {side} edge {lname} differs from the hd band profile "
                        f"({prof}) over y {um(b.bottom)}..{um(b.top)}")
        # edges of the implant facing this side within impl_1 of it
        strip = db.Box(-BIG, -BIG, im - 1, H + BIG) if side == "left" else db.Box(W - im + 1, -BIG, W + BIG, H + BIG)
        for e in r.edges().each():
            if e.dx() != 0:
                continue
            ex = e.p1.x
            # outward normal of a merged polygon's edge: KLayout orients
            # hull edges clockwise, so a downward edge faces left
            faces_left = e.dy() > 0
            if side == "left" and faces_left and 0 < ex < im:
                errs.append(f"{lname} edge: {lname} ends {um(ex)} from the left edge (y {um(min(e.p1.y, e.p2.y))}..{um(max(e.p1.y, e.p2.y))}), needs 0 or {R['impl_1']}")
            if side == "right" and not faces_left and W - im < ex < W:
                errs.append(f"{lname} edge: {lname} ends {um(W - ex)} from the right edge (y {um(min(e.p1.y, e.p2.y))}..{um(max(e.p1.y, e.p2.y))}), needs 0 or {R['impl_1']}")

for e in errs:
    print(e)
print(f"template check {cell}: {len(errs)} violations")
sys.exit(1 if errs else 0)
