# rjb_fa_sum_1 layout: Rjoub full-adder sum half (output-only clamp; devices
# and sizes: schematics/rjb_fa_sum_1.spice).  Full well plan, 8 sites
# (3.68 um): the pull-down without its foot, one diffusion strip of seven
# gates (3.30 um), sets the width; the foot MNF sits in the upper row.
# Lower row: pull-down strip (an Euler path from NF to NF)
#   NF-MNB2-N3-MNC2-NF-MNC1-~N2-MNB1-~N1-MNA1-PRE-MNK-N3-MNA2-NF,
#   the two series nodes 0.28 long so that every gate pitch is 0.43;
#   NF's three contacts joined on met1 low (y 0.495), N3's two on met1
#   above it (y 0.82).  MNC2 and MNC1 face each other across the middle NF
#   contact: one poly arch with a stem up to the CI pad (y 1.70).  Gate pads:
#   B2 and B1 low, joined on li1 along y 1.16; A1 high jogged left, A2 low;
#   A on met1 (down from the A1 pad, along y 1.45) over PRE and the CON pad to the A
#   column x 3.35; CON (MNK) high jogged right.
# Precharge VPWR-MPC-PRE above the strip's left end; its gate column runs
#   straight up through the rail to the foot MNF (NF-MNF-VGND, upper left),
#   CLK pad on that column at y 3.57.  NF reaches the foot on met2 (x 0.29)
#   from a via on the low met1 line.
# PRE: the strip's PRE contact rises at x 2.44, MPC's drain at x 0.72, joined
#   along y 2.30; the riser goes on at x 2.40 to the keeper drain, with the
#   branch under the VPWR rail (y 2.635) to the MPI/MNI gate pad.
# Upper row (the carry half's output stage, 0.46 to the right): keeper
#   VPWR-MPK-PRE (hvt, L 1.0), MPI (YN-MPI-VPWR) with MNI (S-MNI-VGND) below
#   it, gates linked; clamp YN-MNL1-S left of MNI; S joins the two nFETs on
#   li1 at y 4.80 and comes down x 2.40 to the keeper gate pad (S pin); YN on
#   met1.  V_REF: met2 pin on track 4 (x 2.07), met2 up to the MNL1 gate
#   pad, via1 and mcon there.
nw::cell_begin rjb_fa_sum_1 8 full

# --- lower row: pull-down strip --------------------------------------------
nw::stack 0.145 0.235 {NF MNB2 N3 MNC2 NF MNC1 ~N2/0.28 MNB1 ~N1/0.28 MNA1 PRE MNK N3 MNA2 NF} -ncont 1
lassign [nw::T MNB2.g] xb2
lassign [nw::T MNC2.g] - - - xc2l
lassign [nw::T MNC1.g] - - - - xc1r
lassign [nw::T MNB1.g] xb1
lassign [nw::T MNA1.g] xa1 - - xa1l xa1r
lassign [nw::T MNK.g] xk - - xkl xkr
lassign [nw::T MNA2.g] xa2
set xnf1 [nw::tx_of MNB2.s]
set xnf2 [nw::tx_of MNC2.s]
set xnf3 [nw::tx_of MNA2.s]
set xn31 [nw::tx_of MNB2.d]
set xn32 [nw::tx_of MNK.s]
set xpre [nw::tx_of MNA1.d]
set ytop [lindex [nw::T MNA1.yd] 1]
set yend [expr {$ytop + [nw::r poly_endcap]}]

# NF joined low, N3 above it, both on met1
set ynf 0.495
set yn3 0.82
foreach x [list $xnf1 $xnf2 $xnf3] { nw::mcon $x $ynf }
nw::m1 [list $xnf1 $ynf $xnf3 $ynf]
nw::mcon $xn31 $yn3
nw::mcon $xn32 $yn3
nw::m1 [list $xn31 $yn3 $xn32 $yn3]
# NF up to the foot: via on the low line at the left end, met2 at x 0.29
set ynv 0.60
nw::via1 $xnf1 $ynv v

# B2 and B1 pads low, joined on li1 along y 1.16
nw::poly [list $xb2 $yend $xb2 1.16]
nw::pcont $xb2 1.16 v h
nw::poly [list $xb1 $yend $xb1 1.16]
nw::pcont $xb1 1.16 v v
nw::li [list $xb2 1.16 $xb1 1.16]
# CI: MNC2 and MNC1 gates joined by a poly arch over the middle NF contact,
# stem up to the pad
set yci 1.70
nw::paint poly $xc2l $yend $xc1r 1.295
set pci [expr {$xnf2 + 0.04}]
nw::poly [list $xnf2 1.2 $xnf2 $yci $pci $yci]
nw::pcont $pci $yci v v
# A1 pad high, jogged left; CON (MNK) pad high, jogged right
set ya1 1.70
set pa1 [expr {$xa1 - 0.125}]
nw::paint poly $xa1l $yend $xa1r $ya1
nw::pcont $pa1 $ya1 v v
set pk [expr {$xk + 0.125}]
nw::paint poly $xkl $yend $xkr $ya1
nw::pcont $pk $ya1 v v
# A2 pad low
nw::poly [list $xa2 $yend $xa2 1.16]
nw::pcont $xa2 1.16 v h
# A: A2 pad -> column x 3.35 -> met1 along y 1.45 -> A1 pad
set xac 3.35
set yam 1.45
nw::li [list $xa2 1.16 $xac 1.16 $xac 1.87]
nw::mcon $pa1 $ya1 v
nw::mcon $xac $yam h
nw::m1 [list $pa1 $ya1 $pa1 $yam $xac $yam]
# (met1 block under the pad: no notch)
nw::paint metal1 [expr {$pa1-0.115}] [expr {$yam-0.07}] [expr {$pa1+0.115}] $ya1

# precharge above the strip's left end: VPWR-MPC-PRE
nw::stack 0.145 1.665 {VPWR MPC PRE}
nw::to_rail [nw::tx_of MPC.s] 1.9 VPWR
set xmc [nw::tx_of MPC.d]

# PRE: strip contact up x 2.44, MPC drain up x 0.72, joined along y 2.30;
# riser x 2.40 on to the keeper drain
set yp2 2.30
set xriser 2.40
nw::li [list $xpre 0.6 $xpre $yp2 $xriser $yp2]
nw::li [list $xmc 1.85 $xmc $yp2 $xpre $yp2]
# (li1 block at the jog into the riser: no same-net notch)
nw::paint locali [expr {$xriser-0.085}] [expr {$yp2-0.085}] [expr {$xpre+0.085}] 2.72

# --- upper row ---------------------------------------------------------------
set ybp 2.955
set ybn 4.555
nw::stack [expr {$xriser + 0.145 - 1.57}] $ybp {VPWR MPK PRE}
nw::stack 2.815 $ybp {YN MPI VPWR} -ncont 1
nw::stack 2.815 $ybn {S MNI VGND} -ncont 1
nw::stack 1.825 $ybn {YN MNL1 S} -ncont 1
nw::stack 0.145 $ybn {NF MNF VGND} -ncont 1
nw::gate_link MPI MNI
nw::to_rail [nw::tx_of MPK.s] 3.155 VPWR
nw::to_rail [nw::tx_of MPI.s] 3.27 VPWR
lassign [nw::T MNI.s] xg2 g1 g2
nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND
lassign [nw::T MNF.s] xg3 g1 g2
nw::to_rail $xg3 [expr {($g1+$g2)/2.0}] VGND

# foot MNF: gate column straight down to MPC (CLK), NF on met2 to the strip
nw::gate_link MPC MNF
set yclk 3.57
lassign [nw::T MNF.g] xf
set pclk [expr {$xf + 0.095}]
nw::pcont $pclk $yclk v v
lassign [nw::T MNF.d] xnfu g1 g2
set ynfu [expr {($g1+$g2)/2.0}]
nw::mcon $xnfu $ynfu v
nw::via1 $xnfu $ynfu v
nw::m2 [list $xnf1 $ynv $xnfu $ynfu]

# PRE riser to the keeper drain, branch under the rail to the MPI/MNI gate
set ycb 2.635
set ypk [lindex [nw::T MPK.d] 2]
nw::li [list $xriser $yp2 $xriser [expr {$ypk-0.085}]]
lassign [nw::T MPI.g] xm
set pm [expr {$xm-0.125}]
nw::poly [list $xm 2.85 $xm $ycb $pm $ycb]
nw::pcont $pm $ycb v v
nw::li [list $xriser $ycb $pm $ycb]

# S: the two nFET contacts joined, down x 2.40 to the keeper gate pad
set yx 4.80
set xx1 [nw::tx_of MNL1.s]; set xx2 [nw::tx_of MNI.d]
nw::li [list $xx1 $yx $xx2 $yx]
set pkg [expr {$xx1 - 0.39}]
set ypkg 3.695
nw::paint poly [expr {$pkg-0.135}] 3.45 [expr {$pkg+0.135}] $ypkg
nw::pcont $pkg $ypkg v v
nw::li [list $pkg $ypkg $xx1 $ypkg $xx1 $yx]
nw::paint locali [expr {$pkg-0.085}] 3.61 [expr {$xx1+0.085}] 3.995

# YN and V_REF (met2 pin on track 4): cells/parts/rjb_fa_clamp.tcl
set vref_track 4
source [file join [file dirname [info script]] parts rjb_fa_clamp.tcl]

# --- pins --------------------------------------------------------------------
nw::pin A   input  [expr {$xac-0.085}] 1.785 3.535 1.955
nw::pin B   input  1.525 1.075 [expr {$xb1+0.085}] 1.275
nw::pin CI  input  1.065 1.445 [expr {$pci+0.085}] 1.865
nw::pin CON input  [expr {$pk-0.085}] 1.535 3.075 1.955
nw::pin CLK input  [expr {$pclk-0.085}] 3.405 0.775 3.735
nw::pin S   output [expr {$pkg-0.085}] 3.485 [expr {$pkg+0.145}] 3.995
nw::cell_end
