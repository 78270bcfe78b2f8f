# bleed_1 layout: rail bleeder, one nfet_01v8 from the VPWR rail to VGND in
# the lower row's nFET band (devices and sizes: schematics/bleed_1.spice).
#  VGND-MN1-VPWR: source to the bottom rail (met1 strap), drain up to the
#   VPWR rail on met1 (an li1 column would pass the gate pad too close).
#  SLEEP: gate contact above the strip, li1 pin widened to the x = 0.23 track.
nw::cell_begin bleed_1 3 full
set yb [nw::nband_lo_yb MN1]
nw::stack 0.145 $yb {VGND MN1 VPWR}
nw::to_rail [nw::tx_of MN1.s] 0.445 VGND
set xd [nw::tx_of MN1.d]
nw::mcon $xd 0.56 v
nw::m1 [list $xd 0.56 $xd [nw::r vpwr_y]] 0.23
lassign [nw::gate MN1 t] xg yg
nw::pin SLEEP input 0.145 $yg [expr {$xg+0.085}] [expr {$yg+0.6}]
nw::cell_end
