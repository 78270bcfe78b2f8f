# The block's own pins onto their metal's drawing layer: def2stream (and
# ORFS) write a top-level pin on the pin datatype only (sky130: 16), which
# the kit's DRC deck does not read, so a wire that ends in a pin at the die
# edge looked shorter than it is (m3.6 minimum area on a 0.23 um stub into a
# met3 pin).  On silicon the pin is metal: copy each pin shape of the top
# cell onto the drawing datatype (20) of its layer.
#   klayout -zz -rd gds=FILE -r blocks/flow/pins_to_drawing.py   (in place)
import sys
import klayout.db as db

path = gds  # noqa: F821 (given with -rd)
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
# li1, met1 .. met5: GDS layer numbers of sky130
n = 0
for num in (67, 68, 69, 70, 71, 72):
    pin = layout.find_layer(num, 16)
    if pin is None:
        continue
    drw = layout.layer(num, 20)
    for s in top.shapes(pin).each():
        top.shapes(drw).insert(s)
        n += 1
layout.write(path)
print(f"pins_to_drawing: {n} pin shapes of {top.name} copied to their drawing layers")
