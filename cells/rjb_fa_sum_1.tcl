# rjb_fa_sum_1 layout: Rjoub full-adder sum half (output-only clamp; devices
# and sizes: schematics/rjb_fa_sum_1.spice).  Full well plan, 9 sites
# (4.14 um): the pull-down without its foot, one diffusion strip of seven
# gates (3.30 um), needs 8; the ninth carries V_REF's li1 riser at the right
# edge (met2 stays out of the rail bands, template rule rail_band); the foot MNF sits in the upper row.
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
#   met1.  V_REF: met2 pin on track 8 at the right edge, li1 up across
#   the rail, met2 over to the MNL1 gate pad (parts/rjb_fa_clamp.tcl).
nw::cell_begin rjb_fa_sum_1 9 full

# --- lower row: pull-down strip --------------------------------------------
nw::stack 0.145 0.235 {NF MNB2 N3 MNC2 NF MNC1 ~N2/0.28 MNB1 ~N1/0.28 MNA1 PRE MNK N3 MNA2 NF} -ncont 1
lassign [nw::T MNB2.g] xb2
lassign [nw::T MNC2.g] - - - xc2l
lassign [nw::T MNC1.g] - - - - xc1r
lassign [nw::T MNB1.g] xb1
lassign [nw::T MNA1.g] xa1 - - xa1l xa1r
lassign [nw::T MNK.g] xk - - xkl xkr
lassign [nw::T MNA2.g] xa2
nw::cols {xnf1 MNB2.s xnf2 MNC2.s xnf3 MNA2.s xn31 MNB2.d xn32 MNK.s
    xpre MNA1.d}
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
# NF up to the foot: met1 from the low line's left end up to y 1.60, then
# li1 straight up x 0.29 across the VPWR rail (no met2 in the rail bands)
set ynv 1.60
nw::m1 [list $xnf1 $ynf $xnf1 $ynv]
nw::mcon $xnf1 $ynv v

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
set pci [expr {$xnf2 + 0.12}]
nw::poly [list [expr {$xnf2+0.10}] 1.2 [expr {$xnf2+0.10}] $yci $pci $yci]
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
nw::stack 0.49 2.065 {VPWR MPC PRE}
nw::to_rail [nw::tx_of MPC.s] 2.275 VPWR
set xmc [nw::tx_of MPC.d]

# PRE: strip contact up x 2.44, MPC drain up x 0.72, joined along y 2.30;
# riser x 2.40 on to the keeper drain
set yp2 2.30
set xriser 2.40
nw::li [list $xpre 0.6 $xpre $yp2 $xriser $yp2]
nw::li [list $xmc 2.275 $xmc $yp2 $xpre $yp2]
# (li1 block at the jog into the riser: no same-net notch)
nw::paint locali [expr {$xriser-0.085}] [expr {$yp2-0.085}] [expr {$xpre+0.085}] 2.72

# --- upper row ---------------------------------------------------------------
source [file join [file dirname [info script]] parts rjb_fa_out.tcl]
rfa_upper $xriser 2.815 1.825 PRE S
set ybn 4.555
nw::stack 0.145 $ybn {NF MNF VGND} -ncont 1
lassign [nw::T MNF.s] xg3 g1 g2
nw::to_rail $xg3 [expr {($g1+$g2)/2.0}] VGND

# foot MNF: gate column straight down to MPC (CLK), NF on met2 to the strip
# MPC's gate column up to y 2.64 (under the rail), over to MNF's column
# and up to the foot (MPC sits right of the NF column x 0.29)
lassign [nw::T MPC.g] xpc - gpt gpl gpr
lassign [nw::T MNF.g] xfn gfb - gfl gfr
nw::paint poly $gpl $gpt $gpr 2.715
nw::paint poly $gfl 2.565 $gpr 2.715
nw::paint poly $gfl 2.565 $gfr $gfb
set yclk 3.57
lassign [nw::T MNF.g] xf
set pclk [expr {$xf + 0.135}]
nw::pcont $pclk $yclk v v
lassign [nw::T MNF.d] xnfu g1 g2
set ynfu [expr {($g1+$g2)/2.0}]
nw::li [list $xnf1 $ynv $xnf1 $ynfu $xnfu $ynfu]

# PRE riser to the keeper drain, branch under the rail to the MPI/MNI gate
set ycb 2.635
set pm [rfa_pre_branch $xriser $yp2]

# S: the two nFET contacts joined, down x 2.40 to the keeper gate pad
set pkg [expr {[nw::tx_of MNL1.s] - 0.39}]
rfa_out_down $pkg

# YN and V_REF (met2 pin on track 4): cells/parts/rjb_fa_clamp.tcl
set vref_track 8
source [file join [file dirname [info script]] parts rjb_fa_clamp.tcl]

# --- pins --------------------------------------------------------------------
nw::pin A   input  [expr {$xac-0.085}] 1.785 3.535 1.955
nw::pin B   input  1.525 1.075 [expr {$xb1+0.085}] 1.275
nw::pin CI  input  1.065 1.445 [expr {$pci+0.085}] 1.865
nw::pin CON input  [expr {$pk-0.085}] 1.535 3.075 1.955
nw::pin CLK input  [expr {$pclk-0.085}] 3.405 0.775 3.735
nw::pin S   output [expr {$pkg-0.085}] 3.485 [expr {$pkg+0.145}] 3.995
nw::cell_end
