# ssd_inv_rs_1 layout: reordered reduced-swing inverter, MPI in an n-well
# island tied to its source YC (devices and sizes: schematics/ssd_inv_rs_1.spice).
# Lower row, left to right: MNI, island (tap + MPI as two fingers
# YC-MPI-Y-MPI-YC).  Upper row: the clamp, VPWR-MNLA-YC-MNLB-VPWR, gates
# joined by poly below it (V_REF).  The VPWR well runs as a strip through the
# upper row (y 2.865..4.135).
#
# MPI (W from the schematic) does not fit an island as one finger: an island
# is at most 2.025 - 0.635 = 1.39 high (VPWR strip rule), i.e. W <= 1.03.
# It is drawn as two fingers of W/2 in parallel (netgen adds parallel widths).
# YC runs up on li1 at x 3.07 across the VPWR rail to the clamp; V_REF comes
# down on li1 at x 3.45 to its met2 pin (track 7).  Y: MPI drain up to
# y 2.1, left, down the x = 0.29 column to MNI's drain (pin there).
nw::cell_begin ssd_inv_rs_1 11 island

# ---------------- lower row ----------------
# MNI: Y-MNI-VGND, gate pad jogged right so the Y column at x 0.29 clears it
nw::stack 0.145 0.235 {Y MNI VGND}
set pn [nw::gate MNI t 0 0.2]
nw::to_rail [nw::tx_of MNI.s] 0.45 VGND

# island: tap (left) + MPI as its two fingers MPIA, MPIB (schematic).
lassign [nw::island 1.46 0.635 3.395 1.595 left 0.41] xt t1 t2 xb
nw::stack $xb 0.815 {YC MPIA Y MPIB YC} -endext {0.015 0}
set xc1 [nw::tx_of YC@[nw::fmt [expr {$xb+0.16}]]]
set xc2 [lindex [lsort -real [lmap k [array names nw::term YC@*] {lindex $nw::term($k) 0}]] end]
set xy  [lindex [nw::T Y@[nw::fmt [expr {$xb+0.59}]]] 0]
set g1 [expr {$xb+0.375}]
set g2 [expr {$g1+0.43}]
# YC: tap to the first source column, both source columns joined below
nw::li [list $xt 1.115 $xc1 1.115]
nw::li [list $xc1 1.115 $xc1 0.5 $xc2 0.5 $xc2 1.115]
# A: both MPI gates joined by poly above the diffusion, one contact at the left
set ya 1.735
set xpa 2.2
nw::poly [list $g1 1.5 $g1 $ya $g2 $ya $g2 1.5]
nw::poly [list $xpa $ya $g1 $ya]
nw::pcont $xpa $ya v h
# (no notch between the contact pad and the first gate column)
nw::paint poly $xpa [expr {$ya-0.165}] [expr {$g1+0.075}] [expr {$ya+0.165}]
nw::li [list $xpa $ya [lindex $pn 0] $ya [lindex $pn 0] [lindex $pn 1]]
# Y: MPI drain up, left over everything at y 2.1, down to MNI's drain
set xyn [nw::tx_of MNI.d]
nw::li [list $xy 1.1 $xy 2.1 $xyn 2.1 $xyn 0.45]

# ---------------- upper row: clamp ----------------
set x0 [expr {$xc2-0.575}]
nw::stack $x0 4.555 {VPWR MNLA YC MNLB VPWR}
foreach k [array names nw::term VPWR@*] {
    set x [lindex $nw::term($k) 0]
    nw::mcon $x 4.85 v
    nw::m1 [list $x 4.85 $x 2.72]
}
set xcu [nw::tx_of MNLA.s]
if {abs($xcu-$xc2) > 1e-6} { nw::die "clamp YC column $xcu is not over the island's $xc2" }
nw::li [list $xc2 1.115 $xc2 4.8]
# V_REF: both clamp gates joined by poly below, contact at x 3.45 (met2
# track 7), li1 down to the pin
set xr [nw::supply_pin V_REF 7 signal]
set yr 4.1
nw::gate_bar MNLA MNLB $yr $xr $yr
nw::poly [list [nw::tx_of MNLB.g] $yr $xr $yr]
nw::li [list $xr $yr $xr 1.7]
nw::mcon $xr 1.7 v
nw::via1 $xr 1.7

# ---------------- pins ----------------
nw::pin A input 1.065 1.445 1.235 [expr {$ya+0.085}]
nw::pin Y output 0.145 0.765 [expr {$xyn+0.085}] 1.955
nw::cell_end
