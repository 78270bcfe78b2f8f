# ssd_fa_sum_1 layout: small-swing domino full-adder sum half with PMOS
# bodies tied to their sources (devices and sizes:
# schematics/ssd_fa_sum_1.spice).  Island well plan as ssd_and2_1: two n-well
# islands (XC, YC) side by side low in the lower row, the VPWR well strip
# through y 3.265..4.135.
# Width: 1.46 + 1.995 (XC) + 1.27 + 1.51 (YC) + 1.585 = 7.82 -> 17 sites;
# the islands and their spacings set it (the XC island holds MPC, W 1.0, and
# the keeper MPK, W 0.42, in one diffusion that steps down in width at their
# shared PRE contact: nw::ssdfa_step; two separate diffusions would need
# 18 sites).
# Lower row, left to right: clamp MNL2, island XC (tap, XC-MPC-PRE, step,
#   -MPK-XC), island YC (S-MPI-YC, tap), MNI (S-MNI-VGND) in the hd nFET band
#   at the right edge.
# Upper row: foot VGND-MNF-NF, the pull-down strip
#   PRE-MNA1-MNB1-MNC1-NF-MNC2-N3-MNB2-NF-MNA2-N3-MNK-PRE, the output clamp
#   VPWR-MNL1A-YC-MNL1B-VPWR (YC straight above the YC island's tap).
#   The strip's gates nest around its middle NF contact: C1/C2, B1/B2 and
#   A1/A2 are joined by poly U's below it (C at the top, B, then A lowest),
#   each with one gate contact; MNK's contact sits below MNK.  NF (three
#   contacts) and N3 (two) are joined on met1 above the gate contacts
#   (y 4.945 and 4.62).
# li1 through the VPWR well: CLK x 0.69 (MPC pad -> MNF pad), PRE x 1.38
# (strip's left end -> y 2.64 -> island PRE column x 2.64), PRE x 4.6 (strip's
# right end -> met1 at y 2.215), YC x 5.85.  PRE on met1 at y 2.215: island
# PRE column -> MPI gate -> MNI gate.  S: MPK pad -> MPI drain at y 1.635,
# down and along y 0.45 to MNI.  V_REF on met2: pin on track 1, y 1.7 across;
# li1 up across the VPWR rail (met2 stays out of the rail bands) to the clamp
# gate pads.
nw::cell_begin ssd_fa_sum_1 17 island

# ---- lower row --------------------------------------------------------------
# clamp MNL2: VPWR up to the rail on met1, gate V_REF on top
nw::stack 0.145 [nw::nband_lo_yb MNL2] {VPWR MNL2 XC}
set xv [nw::tx_of MNL2.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr2 [nw::gate MNL2 t 0.02]

# islands XC, YC and MNI: as ssd_fa_carry_1 (cells/parts/ssd_fa_lower.tcl)
set pre PRE; set out S; set xcstart [nw::tx_of MNL2.s]
source [file join [file dirname [info script]] parts ssd_fa_lower.tcl]

# ---- upper row --------------------------------------------------------------
# foot: VGND-MNF-NF, CLK pad below jogged onto the CLK column
set xclk 0.69
nw::stack 0.245 4.555 {VGND MNF NF}
nw::to_rail [nw::tx_of MNF.s] 4.9 VGND
set pf [nw::gate MNF b 0 [expr {$xclk - [lindex [nw::T MNF.g] 0]}]]
set xnf0 [nw::tx_of MNF.d]

# pull-down strip
nw::stack 1.235 4.555 {PRE MNA1 ~N1 MNB1 ~N2 MNC1 NF MNC2 N3 MNB2 NF MNA2 N3 MNK PRE}
lassign [nw::T MNA1.g] - - - a1l a1r
lassign [nw::T MNB1.g] - - - b1l b1r
lassign [nw::T MNC1.g] - - - c1l c1r
lassign [nw::T MNC2.g] - - - c2l c2r
lassign [nw::T MNB2.g] - - - b2l b2r
lassign [nw::T MNA2.g] - - - a2l a2r
set gy [lindex [nw::T MNA1.g] 1]
nw::cols {xpl MNA1.d xpr MNK.d xnf1 MNC1.s xnf2 MNB2.s xn31 MNC2.d
    xn32 MNK.s}
# C: poly block under C1..C2 (below the middle NF contact), contact in it
set xci [nw::gate_block MNC1 MNC2]
# B: B1, B2 down to a bar below the C block; contact hanging below the bar
set yb 3.73
set xbp 2.07
nw::gate_bar MNB1 MNB2 $yb $xbp 3.58
# A: A1, A2 down to a bar below the B contact; contact hanging below it
set ya 3.13
set xap 2.99
nw::gate_bar MNA1 MNA2 $ya $xap 2.93
nw::li [list $xap 2.93 $xap 3.57]
# MNK (CON): contact right below it
set pkk [nw::gate MNK b]
# NF and N3 on met1
nw::join_m1 [list $xnf0 $xnf1 $xnf2] 4.945
nw::join_m1 [list $xn31 $xn32] 4.62

# output clamp over the YC tap: cells/parts/ssd_fa_clamp.tcl
source [file join [file dirname [info script]] parts ssd_fa_clamp.tcl]

# V_REF: met2 pin on track 1, met2 at y 1.7 across (lower row), li1 up to
# the clamp pad across the VPWR rail (met2 stays out of the rail bands)
set xr [nw::supply_pin V_REF 1 signal]
set xr2 [lindex $pr1 0]
nw::m2 [list $xr 1.7 $xr2 1.7]
nw::via1 $xr 1.7
nw::mcon $xr 1.7 v
nw::li [list $xr 1.7 [lindex $pr2 0] 1.7 [lindex $pr2 0] [lindex $pr2 1]]
nw::via1 $xr2 1.7
nw::mcon $xr2 1.7 v
nw::li [list $xr2 1.7 $xr2 [lindex $pr1 1]]

# CLK column: MPC pad -> y of the pad -> x 0.69 -> MNF pad
nw::li [list [lindex $pc 0] [lindex $pc 1] $xclk [lindex $pc 1] $xclk [lindex $pf 1]]
# PRE: strip's left end down to y 2.64 and over to the island PRE column;
# strip's right end right along y 4.85 and down at x 4.6 to the PRE met1
nw::li [list $xpl 4.8 $xpl 2.64 $xpre 2.64]
set xpd 4.6
nw::li [list $xpr 4.85 $xpd 4.85 $xpd $ypm]
nw::mcon $xpd $ypm

# ---- pins -------------------------------------------------------------------
nw::pin A   input  [expr {$xap-0.085}] 3.485 [expr {$xap+0.085}] 3.655
nw::pin B   input  [expr {$xbp-0.085}] 3.415 [expr {$xbp+0.085}] 3.745
nw::pin CI  input  [expr {$xci-0.085}] 3.825 [expr {$xci+0.085}] 4.345
nw::pin CON input  3.825 3.825 [expr {[lindex $pkk 0]+0.085}] 4.345
nw::pin CLK input  [expr {$xclk-0.085}] 3.485 [expr {$xclk+0.085}] 3.995
nw::pin S   output 4.285 1.445 4.455 1.72
nw::cell_end
