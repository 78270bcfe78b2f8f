# Power-switch header layout shared by hdr_hvt_4 and hdr_hvt_8 (devices and
# sizes: schematics/hdr_hvt_<n>.spice).  The caller sets hdr_cell and
# hdr_sites; the number of fingers is the number of devices MP1..MPn of the
# schematic.
# Lower row: an n-well island tied to VPWRA (tap at its left), holding one
# p-diffusion strip VPWRA-MP1-VPWR-MP2-VPWRA-...-VPWRA (W 1.0 per finger,
# the most an island in the lower row holds: 0.635..1.995 + the VPWR strip
# rule).  The island keeps 1.46 from both sides and 1.27 (nwell.2a) from the
# cell's VPWR band, which survives as the strip y 3.265..4.135.
#  SLEEP: the gates joined by a poly bar below the strip (y 0.49), one poly
#   contact left of the strip, li1 to the pin on the x = 1.15 track.
#  VPWRA: the tap and every source column joined by met1 at y 1.5, via1 to
#   the met2 pin on the track just right of the first source column.
#  VPWR: every drain column up on li1 to the VPWR rail (nw::to_rail).
# The upper row holds no device.
nw::cell_begin $hdr_cell $hdr_sites island
set nf [llength [array names nw::dev MP*]]
if {$nf < 2 || $nf % 2} { nw::die "$hdr_cell: header needs an even number of fingers, has $nf" }
set items {VPWRA}
for {set i 1} {$i <= $nf} {incr i} { lappend items MP$i [expr {$i % 2 ? "VPWR" : "VPWRA"}] }

set W [nw::devp MP1 w]
set yb 0.815
set yt [expr {$yb + $W}]
set x1 1.46
# strip width: end regions 0.06 + 0.17 + 0.055 (+0.015 at the tap), gates,
# inner contact regions 0.28
set tapw 0.41
set sw [expr {0.3 + $nf*[nw::devp MP1 l] + ($nf-1)*0.28 + 0.285}]
set x2 [expr {$x1 + 0.18 + $tapw + $sw + 0.18}]
lassign [nw::island $x1 0.635 $x2 [expr {$yt + 0.18}] left $tapw] xt t1 t2 xb
set xe [nw::stack $xb $yb $items -endext {0.015 0}]

# SLEEP: poly bar below the strip, contact left of it
set yg 0.49
set xp [expr {$xb - 0.45}]
set gxs {}
for {set i 1} {$i <= $nf} {incr i} {
    lassign [nw::T MP$i.g] gx gyb
    nw::poly [list $gx $gyb $gx $yg]
    lappend gxs $gx
}
nw::poly [list $xp $yg [lindex $gxs end] $yg]
nw::pcont $xp $yg h h
set xs 1.15
nw::li [list $xp $yg $xs $yg]
nw::pin SLEEP input [expr {$xs-0.085}] [expr {$yg-0.085}] [expr {$xs+0.085}] 1.275

# VPWRA: tap and source columns on met1, via1 to the met2 pin
set ym 1.5
set xa {}
foreach k [array names nw::term VPWRA@*] { lappend xa [lindex $nw::term($k) 0] }
set xa [lsort -real $xa]
nw::mcon $xt $ym
foreach x $xa { nw::mcon $x $ym }
nw::m1 [list $xt $ym [lindex $xa end] $ym] 0.23
set ia [expr {int(ceil(([lindex $xa 0] - [nw::r m2_trk_x0]) / [nw::r m2_trk_px]))}]
set xv [nw::supply_pin VPWRA $ia power]
nw::via1 $xv $ym

# VPWR: drain columns up to the rail
foreach k [array names nw::term VPWR@*] {
    nw::to_rail [lindex $nw::term($k) 0] $ym VPWR
}
nw::cell_end
