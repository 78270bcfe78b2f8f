# aobuf_4 layout: always-on buffer on VPWRA, drive 4 (devices and sizes:
# schematics/aobuf_4.spice).
#  Lower row: island (tied to VPWRA, x 1.46..4.685), tap at its left butting
#  the strip VPWRA-MP2A-X-MP2B-VPWRA-MP2C-X-MP2D-VPWRA-MP1-AN (W 1.0).  The
#  cell's VPWR band keeps 1.27 away and survives as the strip y 3.265..4.135.
#  Upper row: the nFET strip VGND-MN2A-X-MN2B-VGND-MN2C-X-MN2D-VGND-MN1-AN
#  (W 0.65) with every contact column above the pFET strip's, so each gate
#  runs straight up in poly from the pFET to the nFET above it, and the X
#  and AN columns climb on li1 across the VPWR rail.
#  AN:  the four output gates joined by a poly bar at y 3.25 with a contact
#       left of them (x 1.90), met1 at y 3.25 to the AN column.
#  A:   MP1/MN1 gate column, poly bar at y 3.55 right to a contact at x 4.70
#       (beyond the AN column); the pin is li1 widened to the x = 4.83 track.
#  X:   the two X columns joined on li1 at y 3.855 (the pin, on the
#       x = 2.99 track).
#  VPWRA: tap and source columns joined on met1 at y 1.0, via1 to the met2
#       pin on track 6 (x 2.99).
nw::cell_begin aobuf_4 14 island

set yb 0.815
set W [nw::devp MP1 w]
lassign [nw::island_strip 1.46 $yb {VPWRA MP2A X MP2B VPWRA MP2C X MP2D VPWRA MP1 AN}] xt t1 t2 xb
set xva [nw::columns VPWRA]
set xxs [nw::columns X]
set xan [nw::tx_of MP1.d]

# upper row: nFET strip, contact columns over the pFET strip's
set x0 [expr {[lindex $xva 0] - 0.145}]
nw::stack $x0 4.555 {VGND MN2A X MN2B VGND MN2C X MN2D VGND MN1 AN}
foreach k [array names nw::term VGND@*] { nw::to_rail [lindex $nw::term($k) 0] 4.88 VGND }
if {abs([nw::tx_of MN1.d] - $xan) > 1e-6} { nw::die "aobuf_4: AN columns do not line up" }

# gates: straight poly from each pFET gate to the nFET gate above it
foreach {p n} {MP2A MN2A MP2B MN2B MP2C MN2C MP2D MN2D MP1 MN1} { nw::gate_link $p $n }

# AN: bar over the four output gates at y 3.25, contact left, met1 to the AN column
set yan 3.25
set gl [lindex [nw::T MP2A.g] 0]; set gr [lindex [nw::T MP2D.g] 0]
set xpa 1.90
nw::poly [list $xpa $yan $gr $yan]
nw::pcont $xpa $yan h h
nw::li [list $xan 1.5 $xan 4.7]
nw::mcon $xpa $yan
nw::mcon $xan $yan
nw::m1 [list $xpa $yan $xan $yan]

# A: bar from the MP1/MN1 gate column to a contact right of the AN column
set ya 3.55
set g1 [lindex [nw::T MP1.g] 0]
set xpA 4.70
nw::poly [list $g1 $ya $xpA $ya]
nw::pcont $xpA $ya v v
nw::pin A input [expr {$xpA-0.085}] 3.2 4.915 3.9

# X: both X columns up across the rail, joined at y 3.855 (the pin)
set yx 3.855
foreach x $xxs { nw::li [list $x 1.5 $x 4.7] }
nw::pin X output [expr {[lindex $xxs 0]-0.085}] [expr {$yx-0.14}] [expr {[lindex $xxs end]+0.085}] [expr {$yx+0.14}]

nw::island_supply VPWRA $xt $xva 1.0 6
nw::cell_end
