"""Damage for the block DRC: a copy of a merged block GDS with a 0.1 um
met1 sliver 0.1 um above the first VPWR/VGND rail of the top cell's lower
left core (met1 width m1.1 and spacing m1.2 must be reported by the kit's
deck).
   python3 tests/cases/block_drc_sliver.py IN.gds OUT.gds TOP"""
import sys
import klayout.db as db
if len(sys.argv) != 4:
    sys.exit("usage: block_drc_sliver.py IN.gds OUT.gds TOP")
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.cell(sys.argv[3])
if top is None:
    print("block_drc_sliver: no cell %s in %s" % (sys.argv[3], sys.argv[1]))
    sys.exit(2)
met1 = ly.layer(68, 20)
# just above the hd rail at the core's first row (core origin 5.52, 5.44;
# the rail is 0.48 wide, centred on y = 5.44)
x, y = 20.0, 5.44 + 0.24 + 0.1
top.shapes(met1).insert(db.DBox(x, y, x + 1.0, y + 0.1))
ly.write(sys.argv[2])
print("block_drc_sliver: met1 0.1 x 1.0 um at (%.2f, %.2f) in %s (%s)" % (x, y, sys.argv[3], sys.argv[2]))
