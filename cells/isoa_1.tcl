# isoa_1 layout: isolation cell, X = A & !SLEEP on VPWRA (devices and sizes:
# schematics/isoa_1.spice).
#  Lower row: island (tied to VPWRA, x 1.46..4.685), tap at its left butting
#  the strip VPWRA-MPA-Y-MPB-VPWRA-MPOA-X-MPOB-VPWRA-MPS-SB (W 0.5).  The
#  cell's VPWR band keeps 1.27 away and survives as the strip y 2.765..4.135.
#  Upper row: the nFET strip Y-MNA-~NY-MNB-VGND-MNOA-X-MNOB-VGND-MNS-SB
#  (W 0.42), every contact column above the pFET strip's, so each of the
#  five gates runs straight up in poly from its pFET to its nFET.
#  Crossing the VPWR rail on li1: SB (straight up its column), X (up, over
#  to the next column between y 2.0 and 3.9, back), Y (from the pFET
#  column over to the nFET column at y 1.6).
#  A, SLEEP: gate contacts below the pFET strip (y 0.49), li1 to the pins on
#       the x = 1.15 and x = 4.83 tracks.
#  SB -> MPB/MNB gate: contact on that gate column at y 4.05, met1 to the SB
#       column.
#  Y -> output gates: poly bar at y 3.3 over both, contact on the first
#       (where X has stepped aside), li1 to the Y column.
#  VPWRA: tap and source columns joined on met1 at y 1.0, via1 to the met2
#       pin on track 6 (x 2.99).
nw::cell_begin isoa_1 14 island

set yb 0.815
set W [nw::devp MPA w]
lassign [nw::island_strip 1.46 $yb {VPWRA MPA Y MPB VPWRA MPOA X MPOB VPWRA MPS SB}] xt t1 t2 xb
set xva [nw::columns VPWRA]
set c0 [lindex $xva 0]; set c2 [lindex $xva 1]; set c4 [lindex $xva 2]
set c1 [nw::tx_of MPA.d]; set c3 [nw::tx_of MPOA.d]; set c5 [nw::tx_of MPS.d]

# upper row
nw::stack [expr {$c0 - 0.145}] 4.555 {Y MNA ~NY/0.28 MNB VGND MNOA X MNOB VGND MNS SB}
foreach k [array names nw::term VGND@*] { nw::to_rail [lindex $nw::term($k) 0] 4.88 VGND }
if {abs([nw::tx_of MNS.d] - $c5) > 1e-6 || abs([nw::tx_of MNOA.d] - $c3) > 1e-6} { nw::die "isoa_1: columns do not line up" }
foreach {p n} {MPA MNA MPB MNB MPOA MNOA MPOB MNOB MPS MNS} { nw::gate_link $p $n }

# A and SLEEP: contacts below the strip, li1 to the pins
set yl 0.49
foreach {d xp name} {MPA 1.15 A MPS 4.83 SLEEP} {
    lassign [nw::T $d.g] gx gyb
    nw::poly [list $gx $gyb $gx $yl]
    nw::pcont $gx $yl v h
    nw::li [list $gx $yl $xp $yl]
    nw::pin $name input [expr {$xp-0.085}] [expr {$yl-0.085}] [expr {$xp+0.085}] 1.3
}

# SB: straight up its column; contact on the MPB/MNB gate column at y 4.05,
# met1 over to the SB column
set ysb 4.05
nw::li [list $c5 1.1 $c5 4.7]
set gb [lindex [nw::T MPB.g] 0]
nw::pcont $gb $ysb v v
nw::mcon $gb $ysb
nw::mcon $c5 $ysb
nw::m1 [list $gb $ysb $c5 $ysb]

# X: up its column to y 2.0, over to c4 (free there), up to 3.9, back
nw::li [list $c3 1.1 $c3 2.0 $c4 2.0 $c4 3.9 $c3 3.9 $c3 4.7]
nw::pin X output [expr {$c4-0.105}] 2.4 [expr {$c4+0.085}] 3.985

# Y: pFET column up to 1.6, over to c0, up to the nFET column; poly bar
# over the output gates at y 3.3, contact on the first, li1 to Y
set yy 3.3
nw::li [list $c1 1.1 $c1 1.6 $c0 1.6 $c0 4.7]
set g3 [lindex [nw::T MPOA.g] 0]; set g4 [lindex [nw::T MPOB.g] 0]
nw::poly [list $g3 $yy $g4 $yy]
nw::pcont $g3 $yy v v
nw::li [list $c0 $yy $g3 $yy]

nw::island_supply VPWRA $xt $xva 1.0 6 $c4
nw::cell_end
