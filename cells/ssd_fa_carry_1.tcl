# ssd_fa_carry_1 layout: small-swing domino full-adder carry half with PMOS
# bodies tied to their sources (devices and sizes:
# schematics/ssd_fa_carry_1.spice).  The precharge node CON is also an
# output (the reduced-swing complement for ssd_fa_sum_1).  Island well plan
# as ssd_and2_1: two n-well islands (XC, YC) side by side low in the lower
# row, the VPWR well strip through y 3.265..4.135.
# Width: 1.46 + 1.995 (XC) + 1.27 + 1.51 (YC) + 1.585 = 7.82 -> 17 sites;
# the islands and their spacings set it.  The lower row is ssd_fa_sum_1's
# (same island devices: MPC W 1.0 and the keeper MPK W 0.42 in one stepped
# diffusion, nw::ssdfa_step) but for the clamp MNL2, which has two fingers
# here and no room left of the XC island (1.46 - 0.34 = 1.12 < 1.15).
# Lower row, left to right: island XC (tap, XC-MPC-CON, step, -MPK-XC),
#   island YC (CO-MPI-YC, tap), MNI (CO-MNI-VGND) in the hd nFET band at the
#   right edge.
# Upper row: clamp VPWR-MNL2A-XC-MNL2B-VPWR (XC column x 0.72 down to the
#   island's XC line at y 0.5), the pull-down strip
#   VGND-MNF-NF-MNA2-N2-MNB2-NF-MNB1-MNA1-CON-MNC-N2, the output clamp
#   VPWR-MNL1A-YC-MNL1B-VPWR (YC straight above the YC island's tap).
#   B1/B2 nest around the strip's middle NF contact (poly block, contact in
#   it) and A1/A2 around them (poly U below, contact hanging below it); MNC's
#   contact is jogged right, clear of the CON column.  NF and N2 are joined
#   on met1 above the gate contacts (y 4.945 and 4.62).
# li1 through the VPWR well: XC x 0.72, CLK x 2.3 (MPC pad straight up to
# the MNF pad), CON x 4.24 (strip -> y 2.64 -> island CON column x 2.64),
# YC x 5.85.  CON on met1 at y 2.215: island CON column -> MPI gate -> MNI
# gate.  CO: MPK pad -> MPI drain at y 1.635, down and along y 0.45 to MNI.
# V_REF on met2: pin on track 1, y 1.7 across; li1 up across the VPWR rail
# (met2 stays out of the rail bands) to the MNL2 and MNL1 gate pads.
nw::cell_begin ssd_fa_carry_1 17 island

# ---- lower row --------------------------------------------------------------
# islands XC, YC and MNI: as ssd_fa_sum_1 (cells/parts/ssd_fa_lower.tcl);
# the XC line starts at the clamp's column x 0.72 (clamp in the upper row)
set xxc 0.72
set pre CON; set out CO; set xcstart $xxc
source [file join [file dirname [info script]] parts ssd_fa_lower.tcl]

# ---- upper row --------------------------------------------------------------
# clamp MNL2, two fingers: VPWR-MNL2A-XC-MNL2B-VPWR; VPWR on met1 at y 4.88
# and down to the rail; gates joined by a poly bar below, pad right of MNL2B
set pr2 [nw::clamp2 0.145 MNL2A XC MNL2B]
if {abs([nw::tx_of MNL2A.s] - $xxc) > 1e-6} { nw::die "XC column of ssd_fa_carry_1 moved" }
nw::li [list $xxc 4.8 $xxc $yx]

# pull-down strip
nw::stack 2.015 4.555 {VGND MNF NF MNA2 N2 MNB2 NF MNB1 ~N1 MNA1 CON MNC N2}
nw::to_rail [nw::tx_of MNF.s] 4.9 VGND
lassign [nw::T MNA2.g] - - - a2l a2r
lassign [nw::T MNB2.g] - - - b2l b2r
lassign [nw::T MNB1.g] - - - b1l b1r
lassign [nw::T MNA1.g] - - - a1l a1r
set gy [lindex [nw::T MNA1.g] 1]
nw::cols {xnf1 MNF.d xnf2 MNB2.s xn21 MNA2.d xn22 MNC.s xcu MNA1.d}
# CLK: MNF pad jogged onto the CLK column
set pf [nw::gate MNF b 0 [expr {$xck - [lindex [nw::T MNF.g] 0]}]]
# B: poly block under B2..B1 (below the middle NF contact), contact in it
set xbi [nw::gate_block MNB2 MNB1]
# A: A2, A1 down to a bar below the B block; contact hanging below the bar
set ya 3.73
set xap 2.99
nw::gate_bar MNA2 MNA1 $ya $xap 3.58
# MNC (CI): contact below it jogged right onto track x 4.83, clear of CON
set xcip 4.83
set pci [nw::gate MNC b 0 [expr {$xcip - [lindex [nw::T MNC.g] 0]}]]
nw::li [list $xcip 4.18 $xcip 3.91]
# NF and N2 on met1
nw::join_m1 [list $xnf1 $xnf2] 4.945
nw::join_m1 [list $xn21 $xn22] 4.62

# output clamp over the YC tap: cells/parts/ssd_fa_clamp.tcl
source [file join [file dirname [info script]] parts ssd_fa_clamp.tcl]

# V_REF: met2 pin on track 1, met2 at y 1.7 across (lower row), li1 up to
# both clamp pads across the VPWR rail (met2 stays out of the rail bands)
set xr [nw::supply_pin V_REF 1 signal]
set xr1 [lindex $pr2 0]
set xr2 [lindex $pr1 0]
nw::m2 [list $xr 1.7 $xr2 1.7]
foreach p [list $pr2 $pr1] {
    lassign $p x y
    nw::via1 $x 1.7
    nw::mcon $x 1.7 v
    nw::li [list $x 1.7 $x $y]
}

# CLK column: MPC pad straight up to the MNF pad
nw::li [list $xck [lindex $pc 1] $xck [lindex $pf 1]]
# CON: strip contact down to y 2.64 and over to the island CON column
nw::li [list $xcu 4.8 $xcu $ycn $xpre $ycn]

# ---- pins -------------------------------------------------------------------
nw::pin A   input  [expr {$xap-0.085}] 3.415 [expr {$xap+0.085}] 3.745
nw::pin B   input  [expr {$xbi-0.085}] 3.825 [expr {$xbi+0.085}] 4.345
nw::pin CI  input  [expr {$xcip-0.085}] 3.825 [expr {$xcip+0.085}] 4.345
nw::pin CLK input  1.985 3.485 [expr {$xck+0.085}] 3.655
nw::pin CON output [expr {$xcu-0.085}] 3.485 4.455 3.655
nw::pin CO  output 4.285 1.445 4.455 1.72
nw::cell_end
