# dom_fa_sum_1 layout: plain domino full-adder sum half (devices and sizes:
# schematics/dom_fa_sum_1.spice), full well plan, 9 sites.
#
# The pull-down is split over the two nFET bands and joined by poly: the
# gates of MNA1/MNA2, MNB1/MNB2 and MNC1/MNC2 are one vertical poly column
# each, running from the lower nFET band across both pFET bands and the VPWR
# rail to the upper nFET band (no pFET sits in their x range).
#   lower nFET band: PRE-MNA1-~N1-MNB1-~N2-MNC1-NF-MNF-VGND (the series
#     branch and the clocked foot; A1, B1, C1 at the column pitch 0.43)
#   upper nFET band: PRE-MNK-N3-MNA2-NF-MNB2-N3-MNC2-NF (the CON branch with
#     its three parallel devices), shifted one pitch left of the lower strip
#     so A2, B2, C2 sit on the same columns.
# Right of the columns:
#   lower pFET band: VPWR-MPC-PRE-MPK-VPWR; MPC's gate joins MNF's by a poly
#     bar in the lower gap (CLK contact on it); MPK's contact sits above it,
#     jogged right.  The lower strip has one contact per column, so the A and
#     CLK contacts fit in the lower gap.
#   upper row: output inverter MPO (pFET band) / MNO (nFET band), gates
#     linked across the upper gap; its PRE contact sits under MPO (under the
#     VPWR rail), straight above the precharge's PRE contact.
# Wiring:
#   PRE  li1 column x 0.255 from the upper PRE contact down to y 1.7, met1
#        lane y 1.7 to the precharge drain (x 2.83), met1 L (y 0.6) to the
#        lower PRE contact; li1 riser from the precharge drain to the
#        inverter's gate contact.
#   NF   li1 riser from the lower NF contact (x 2.06) across the rail, jogged
#        right (x 2.305) past the CI contact, to the upper NF end contact; the
#        other upper NF contact (x 1.24) comes down on li1 and joins the
#        riser at y 3.07.
#   N3   met1 over the upper strip (y 4.945).
#   S    li1 column x 3.095 (MNO, MPO drains), jog right to x 3.34 and down
#        across the rail to MPK's gate contact.
# Pins: A (lower gap), B (lower band), CI (upper band), CON (upper gap), CLK
# (lower gap, on the MNF/MPC poly bar), S (upper gap).
# Width: 9 sites (4.14 um).  The upper nFET band needs the left clearance
# for the PRE column and the CON contact (0.235), the upper strip (2.01), the
# diffusion spacing (0.275) and MNO (0.72): 3.24 um > 7 sites; the ninth
# site keeps MPK's gate contact 0.37 from the right side (template rule
# npc_side: NPC 0.27 from the edge).  In the
# lower pFET band the precharge/keeper strip (1.15 um) starts 0.17 right of
# the NF riser and its hvt keeper keeps its hvtp 0.38 from the right edge
# (the tap cells bring hvtp to the cell edge).
nw::cell_begin dom_fa_sum_1 9 full

set D 0.09
# ---- pull-down strips ---------------------------------------------------------
set x0u [expr {0.145 + $D}]
set x0l [expr {$x0u + 0.43}]
nw::stack $x0u 4.555 {PRE MNK N3 MNA2 NF MNB2 N3 MNC2 NF}
nw::stack $x0l 0.235 {PRE MNA1 ~N1/0.28 MNB1 ~N2/0.28 MNC1 NF MNF VGND} -ncont 1
lassign [nw::T MNA1.g] xa; lassign [nw::T MNB1.g] xb; lassign [nw::T MNC1.g] xc
lassign [nw::T MNF.g] xf
# the three poly columns
foreach d {A B C} {
    lassign [nw::T MN${d}1.g] xm y1 y2 l r
    lassign [nw::T MN${d}2.g] - y3 y4
    nw::paint poly $l $y2 $r $y3
}
nw::cols {xpu MNK.d xpl MNA1.d xnfu MNC2.s xnfu1 MNA2.s xnfl MNC1.s
    xvgl MNF.s}
nw::to_rail $xvgl 0.45 VGND

# ---- precharge / keeper strip and CLK bar: cells/parts/dom_fa_precharge.tcl
# NF riser x in the lower band (overlaps the NF contact's li1)
set xr [expr {$xnfl - 0.04}]
set pre PRE
source [file join [file dirname [info script]] parts dom_fa_precharge.tcl]

source [file join [file dirname [info script]] parts dom_fa_output.tcl]
# MPK gate contact above, jogged right (S)
set xks 3.34
set yks 2.235
dfa_keeper_pad $mpkl $mpkr $xks

# ---- output inverter (upper row, right) ------------------------------------
set x0i [expr {$x0u + 2.01 + 0.275}]
lassign [dfa_inverter $x0i S] ol or
# PRE contact under MPO, straight above the precharge drain
dfa_pre_contact $xpp $ol $or 0

# S: inverter drains, jog right, down to MPK's contact
set xsc [nw::tx_of MNO.d]
dfa_out_route $xsc $xks

# ---- PRE -----------------------------------------------------------------------
dfa_pre_route $xpu $xpp $xpl

# ---- NF --------------------------------------------------------------------------
set xj [expr {$xr + 0.245}]
nw::li [list $xr 0.6 $xr 3.07 $xj 3.07 $xj 3.91 $xnfu 3.91 $xnfu 4.6]
nw::li [list $xnfu1 4.6 $xnfu1 3.07 $xr 3.07]

# ---- N3 on met1 over the upper strip --------------------------------------------
nw::join_m1 [list [nw::tx_of MNK.s] [nw::tx_of MNC2.d]] 4.945

# ---- input contacts ------------------------------------------------------------
# A: lower gap, on its column
nw::pcont $xa 1.19 v v
# B: lower band
nw::pcont $xb 1.75 v v
# C: upper band
nw::pcont $xc 3.5 v h
# CON: under MNK, jogged right 0.01
set xkp [dfa_under_pad MNK]

# ---- pins ------------------------------------------------------------------------
nw::pin A   input  0.605 1.025 [expr {$xa+0.085}] 1.355
nw::pin B   input  [expr {$xb-0.085}] 1.105 1.695 1.915
nw::pin CI  input  1.525 3.415 [expr {$xc+0.165}] 3.655
nw::pin CON input  [expr {$xkp-0.085}] 4.015 0.775 4.345
nw::pin CLK input  [expr {$xck-0.085}] 1.105 2.615 1.325
nw::pin S   output 2.905 4.165 [expr {$xsc+0.085}] 4.335
nw::cell_end
