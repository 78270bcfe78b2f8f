# aobuf_1 layout: always-on buffer on VPWRA (devices and sizes:
# schematics/aobuf_1.spice).  Everything sits in the lower row.
#  Island (tied to VPWRA, x 1.46..3.825): tap at its left butting the strip
#  VPWRA-MP2A-X-MP2B-VPWRA-MP1-AN (W 0.5).  The cell's VPWR band keeps 1.27
#  away from it and survives above y 2.765.
#  nFETs in the margins the island leaves (>= 0.34 from its n-well):
#  VGND-MN2-X at the left edge, AN-MN1-VGND right of the island.
#  AN:  li1 under the strip at y 0.49 from MN1's drain through MP1's drain
#       and the contact of the MP2 gates' poly bar (below the strip), on to
#       x 1.20, up, and across at y 1.26 to MN2's gate contact.
#  A:   MP1's gate contact above the strip, li1 at y 1.715 to x 4.525, down
#       to MN1's gate contact; the pin is widened to the x = 4.37 track.
#  X:   MP2 drain column up on li1 (the pin, widened to the x = 2.53
#       track above y 1.40), met1 at y 1.40 to the left and down to MN2's
#       drain.
#  VPWRA: tap and source columns joined on met1 at y 1.0, via1 to the met2
#       pin on track 5 (x 2.53).
nw::cell_begin aobuf_1 12 island

set yb 0.815
set W [nw::devp MP1 w]
lassign [nw::island_strip 1.46 $yb {VPWRA MP2A X MP2B VPWRA MP1 AN}] xt t1 t2 xb x2
set xx [nw::tx_of MP2A.d]; set xan [nw::tx_of MP1.d]
set xva [nw::columns VPWRA]

# nFETs in the margins
nw::stack 0.145 0.235 {VGND MN2 X}
nw::stack [expr {$x2 + 0.34}] 0.235 {AN MN1 VGND}
nw::to_rail [nw::tx_of MN2.s] 0.445 VGND
nw::to_rail [nw::tx_of MN1.s] 0.445 VGND

# AN
set yan 0.49
set g2a [lindex [nw::T MP2A.g] 0]; set g2b [lindex [nw::T MP2B.g] 0]
set gyb [lindex [nw::T MP2A.g] 1]
nw::poly [list $g2a $gyb $g2a $yan $g2b $yan $g2b $gyb]
nw::pcont $xx $yan h h
set pn2 [nw::gate MN2 t]
set xl 1.20
nw::li [list [nw::tx_of MN1.d] 0.45 [nw::tx_of MN1.d] $yan $xl $yan $xl [lindex $pn2 1] {*}$pn2]
nw::li [list $xan $yan $xan 1.0]

# A
set pp1 [nw::gate MP1 t]
set pn1 [nw::gate MN1 t]
set ya [lindex $pp1 1]
set xA [lindex $pn1 0]
nw::li [list {*}$pp1 $xA $ya {*}$pn1]
nw::pin A input 4.285 1.3 [expr {$xA+0.085}] [expr {$ya+0.085}]

# X
set yx 1.40
set xxn [nw::tx_of MN2.d]
nw::li [list $xx 1.1 $xx 1.5]
nw::pin X output 2.445 1.40 [expr {$xx+0.085}] 1.97
nw::mcon $xx $yx
nw::mcon $xxn 0.56 v
nw::m1 [list $xx $yx $xxn $yx $xxn 0.56]

nw::island_supply VPWRA $xt $xva 1.0 5
nw::cell_end
