"""Damaged copy for the kit-XOR check: a "cell" that is the kit's
sky130_fd_sc_hd__inv_4 (diff, poly, met1, boundary) in both rows of a
double-height frame, the upper one mirrored -- the copy a layout script must
never make.  Built from the kit's GDS at test time.
usage: python3 kit_copy.py KIT.gds OUT.gds"""
import sys
import klayout.db as db

src = db.Layout()
src.read(sys.argv[1])
ly = db.Layout()
ly.dbu = src.dbu
top = ly.create_cell("copied_inv_4")
kc = src.cell("sky130_fd_sc_hd__inv_4")
for l, d in ((65, 20), (66, 20), (68, 20), (236, 0)):
    r = db.Region(kc.begin_shapes_rec(src.find_layer(l, d)))
    lo = ly.layer(l, d)
    top.shapes(lo).insert(r)
    top.shapes(lo).insert(r.transformed(db.Trans(db.Trans.M0, db.Vector(0, 5440))))
ly.write(sys.argv[2])
