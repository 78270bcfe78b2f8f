# rjb_fa_carry_1 layout: Rjoub full-adder carry half (output-only clamp;
# devices and sizes: schematics/rjb_fa_carry_1.spice).  Full well plan,
# 8 sites (3.68 um): the pull-down, one diffusion strip of six gates
# (2.80 um), needs 7; the eighth keeps V_REF's li1 riser at the right edge
# clear of the output stage (met2 stays out of the rail bands, template rule
# rail_band) and leaves the CI pin a router access point.
# Lower row: the pull-down as one strip (Euler path from VGND to N2)
#   VGND-MNF-NF-MNA2-N2-MNB2-NF-MNB1-~N1-MNA1-CON-MNC-N2;
#   NF's two contacts joined on met1 low (y 0.495), N2's on met1 above it
#   (y 0.82).  MNB2 and MNB1 face each other across the second NF contact:
#   their gates are one poly arch with the B pad on top.  Gate pads: CLK
#   low left on the MNF-MPC gate column, A2 low, B on the arch, CI low
#   jogged right, A1 high (y 1.70) jogged left; A on li1 from the A2 pad up
#   x 1.15 and along y 1.70 to the A1 pad.  The precharge VPWR-MPC-CON sits
#   above MNF (one gate column, CLK).
# CON: the strip's CON contact rises on li1 at x 2.37 to the MPI/MNI gate
#   pad under the VPWR rail (y 2.635); MPC's drain rises at x 0.72 (CON pin)
#   to y 2.30 and runs to the riser x 1.94 up to the keeper's drain.
# Upper row: keeper VPWR-MPK-CON (hvt, L 1.0) on the left, MPI (YN-MPI-VPWR)
#   right with MNI (CO-MNI-VGND) below it, gates linked; the clamp
#   YN-MNL1-CO left of MNI; CO joins the two nFETs on li1 at y 4.80 and comes
#   down x 1.94 to the keeper gate pad above MPK (CO pin).  YN on met1 from
#   MNL1 to MPI.  V_REF: met2 pin on track 7 at the right edge, li1 up
#   across the rail, met2 in the upper row over to the MNL1 gate pad
#   (parts/rjb_fa_clamp.tcl).
nw::cell_begin rjb_fa_carry_1 8 full

# --- lower row: pull-down strip --------------------------------------------
nw::stack 0.145 0.235 {VGND MNF NF MNA2 N2 MNB2 NF MNB1 ~N1 MNA1 CON MNC N2} -ncont 1
lassign [nw::T MNF.g] xf
lassign [nw::T MNA2.g] xa2
lassign [nw::T MNB2.g] - - - xb2l
lassign [nw::T MNB1.g] - - - - xb1r
lassign [nw::T MNA1.g] xa1 - - xa1l xa1r
lassign [nw::T MNC.g] xc - - xcl xcr
set xg  [nw::tx_of VGND@0.290]
nw::cols {xnf1 MNF.d xnf2 MNB2.s xn21 MNA2.d xn22 MNC.s xcon MNA1.d}
set ytop [lindex [nw::T MNA1.yd] 1]
set yend [expr {$ytop + [nw::r poly_endcap]}]

# VGND to the rail; NF joined low, N2 above it, both on met1
nw::to_rail $xg 0.495 VGND
set ynf 0.495
set yn2 0.82
nw::mcon $xnf1 $ynf
nw::mcon $xnf2 $ynf
nw::m1 [list $xnf1 $ynf $xnf2 $ynf]
nw::mcon $xn21 $yn2
nw::mcon $xn22 $yn2
nw::m1 [list $xn21 $yn2 $xn22 $yn2]

# precharge above MNF: VPWR-MPC-CON, one gate column with MNF
nw::stack 0.145 1.485 {VPWR MPC CON}
nw::gate_link MNF MPC
nw::to_rail [nw::tx_of MPC.s] 1.8 VPWR
set xmc [nw::tx_of MPC.d]

# CLK pad on the column, jogged left
set pck [expr {$xf - 0.05}]
nw::pcont $pck 1.16 v v
# A2 pad straight above its gate
nw::poly [list $xa2 $yend $xa2 1.16]
nw::pcont $xa2 1.16 v h
# B: MNB2 and MNB1 gates joined by a poly arch over the NF contact, pad on top
set xbp $xnf2
nw::paint poly $xb2l $yend $xb1r 1.295
nw::pcont $xbp 1.16 h v
# CI pad jogged right (y 1.24)
set pc [expr {$xc + 0.125}]
nw::paint poly $xcl $yend $xcr 1.24
nw::pcont $pc 1.24 v v
nw::paint poly $xcl 1.105 [expr {$pc+0.135}] 1.24
# A1 pad high, jogged left
set ya1 1.70
set pa1 [expr {$xa1 - 0.125}]
nw::paint poly $xa1l $yend $xa1r $ya1
nw::pcont $pa1 $ya1 v v
nw::paint poly [expr {$pa1-0.135}] [expr {$ya1-0.075}] $xa1r [expr {$ya1+0.075}]
# A on li1: A2 pad -> x 1.15 -> y 1.70 -> A1 pad
set xar $xn21
nw::li [list $xa2 1.16 $xar 1.16 $xar $ya1 $pa1 $ya1]

# CON: strip contact up x 2.37 to the MPI/MNI gate pad under the rail;
# MPC drain up x 0.72 to y 2.30 and across to the keeper riser x 1.94
set ycb 2.635
set yc2 2.30
set xriser 1.94
nw::li [list $xcon 0.6 $xcon $ycb]
nw::li [list $xmc 1.7 $xmc $yc2 $xriser $yc2]

# --- upper row ---------------------------------------------------------------
source [file join [file dirname [info script]] parts rjb_fa_out.tcl]
rfa_upper $xriser 2.355 1.365 CON CO

# CON riser to the keeper drain, branch under the rail to the MPI/MNI gate
set pm [rfa_pre_branch $xriser $yc2]
# (li1 block between the CON column and the pad: no same-net notch)
nw::paint locali [expr {$xcon-0.085}] [expr {$ycb-0.165}] [expr {$pm+0.085}] [expr {$ycb+0.085}]

# CO: the two nFET contacts joined, down x 1.94 to the keeper gate pad
rfa_out_down 1.55

# YN and V_REF (met2 pin on track 3): cells/parts/rjb_fa_clamp.tcl
set vref_track 7
source [file join [file dirname [info script]] parts rjb_fa_clamp.tcl]

# --- pins --------------------------------------------------------------------
nw::pin CLK input  0.145 1.075 [expr {$pck+0.085}] 1.275
nw::pin A   input  [expr {$xar-0.085}] 1.075 [expr {$xar+0.085}] 1.785
nw::pin B   input  [expr {$xbp-0.085}] 0.995 1.695 1.325
nw::pin CI  input  [expr {$pc-0.085}] 1.075 3.075 1.615
nw::pin CON output [expr {$xmc-0.115}] 1.785 [expr {$xmc+0.085}] 2.385
nw::pin CO  output 1.465 3.485 1.695 3.995
nw::cell_end
