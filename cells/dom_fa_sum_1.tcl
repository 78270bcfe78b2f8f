# dom_fa_sum_1 layout: plain domino full-adder sum half (devices and sizes:
# schematics/dom_fa_sum_1.spice), full well plan, 8 sites.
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
# Width: 8 sites (3.68 um).  The upper nFET band sets it: the left clearance
# for the PRE column and the CON contact (0.235), the upper strip (2.01), the
# diffusion spacing (0.275) and MNO (0.72) need 3.24 um > 7 sites.  In the
# lower pFET band the precharge/keeper strip (1.15 um) starts 0.17 right of
# the NF riser and its hvt keeper keeps its hvtp 0.38 from the right edge
# (the tap cells bring hvtp to the cell edge).
nw::cell_begin dom_fa_sum_1 8 full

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
set xpu [nw::tx_of MNK.d]
set xpl [nw::tx_of MNA1.d]
set xnfu [nw::tx_of MNC2.s]
set xnfu1 [nw::tx_of MNA2.s]
set xnfl [nw::tx_of MNC1.s]
set xvgl [nw::tx_of MNF.s]
nw::to_rail $xvgl 0.45 VGND

# ---- precharge / keeper strip (lower pFET band) -------------------------------
# NF riser x in the lower band (overlaps the NF contact's li1)
set xr [expr {$xnfl - 0.04}]
set x0p [expr {$xr + 0.085 + 0.17 + 0.085 - 0.145}]
nw::stack $x0p 1.485 {VPWR MPC PRE MPK VPWR}
set xv1 [nw::tx_of MPC.s]
set xpp [nw::tx_of MPC.d]
set xv2 [nw::tx_of MPK.s]
# (mcon low on the rail: clear of MPO's contact above)
nw::li [list $xv1 1.7 $xv1 2.62]
nw::mcon $xv1 2.62 v
nw::mcon $xv2 1.695 v
nw::m1 [list $xv2 1.695 $xv2 2.72]
lassign [nw::T MPC.g] xmpc - - mpcl mpcr
lassign [nw::T MPK.g] xmpk - - mpkl mpkr

# CLK: MNF column up to a bar at y 1.16, over to MPC's column; contact on it
set ycb 1.16
lassign [nw::T MNF.g] - - - fl fr
nw::paint poly $fl 0.9 $fr [expr {$ycb+0.075}]
nw::paint poly $fl [expr {$ycb-0.075}] $mpcr [expr {$ycb+0.075}]
nw::paint poly $mpcl [expr {$ycb-0.075}] $mpcr 1.40
set xck [expr {$xr + 0.085 + 0.17 + 0.085}]
nw::pcont $xck $ycb v v
nw::paint poly $xck [expr {$ycb-0.165}] $mpcr [expr {$ycb+0.165}]

# MPK gate contact above, jogged right (S)
set xks 3.34
set yks 2.235
nw::paint poly $mpkl 1.9 $mpkr 2.22
nw::paint poly $mpkl 2.07 $xks 2.22
nw::pcont $xks $yks v v

# ---- output inverter (upper row, right) ------------------------------------
set x0i [expr {$x0u + 2.01 + 0.275}]
nw::stack $x0i 4.555 {VGND MNO S}
nw::stack $x0i 2.955 {VPWR MPO S}
nw::gate_link MPO MNO
lassign [nw::T MPO.g] xo - - ol or
set xvo [nw::tx_of MPO.s]
set xso [nw::tx_of MPO.d]
nw::to_rail [nw::tx_of MNO.s] 4.9 VGND
nw::mcon $xvo 3.25 v
nw::m1 [list $xvo 3.25 $xvo 2.72]
# PRE contact under MPO (li1 horizontal), straight above the precharge drain
set ypo 2.635
nw::paint poly $ol $ypo $or 2.96
nw::pcont $xpp $ypo v h
nw::li [list $xpp 1.7 $xpp $ypo]

# S: inverter drains, jog right, down to MPK's contact
set xsc [nw::tx_of MNO.d]
nw::li [list $xsc 3.2 $xsc 4.8]
nw::li [list $xsc 3.0 $xks 3.0 $xks $yks]

# ---- PRE -----------------------------------------------------------------------
set xpc 0.255
nw::li [list $xpc 1.7 $xpc 4.6 $xpu 4.6]
nw::mcon $xpc 1.7 v
nw::m1 [list $xpc 1.7 $xpp 1.7]
nw::mcon $xpp 1.695 h
nw::mcon $xpl 0.6 h
nw::m1 [list $xpl 0.6 $xpc 0.6 $xpc 1.7]

# ---- NF --------------------------------------------------------------------------
set xj [expr {$xr + 0.245}]
nw::li [list $xr 0.6 $xr 3.07 $xj 3.07 $xj 3.91 $xnfu 3.91 $xnfu 4.6]
nw::li [list $xnfu1 4.6 $xnfu1 3.07 $xr 3.07]

# ---- N3 on met1 over the upper strip --------------------------------------------
set xn31 [nw::tx_of MNK.s]; set xn32 [nw::tx_of MNC2.d]
nw::mcon $xn31 4.945 h
nw::mcon $xn32 4.945 h
nw::m1 [list $xn31 4.945 $xn32 4.945]

# ---- input contacts ------------------------------------------------------------
# A: lower gap, on its column
nw::pcont $xa 1.19 v v
# B: lower band
nw::pcont $xb 1.75 v v
# C: upper band
nw::pcont $xc 3.5 v h
# CON: under MNK, jogged right 0.01
lassign [nw::T MNK.g] xk - - kl kr
set xkp [expr {$xk + 0.01}]
set ykp 4.18
nw::paint poly $kl $ykp $kr 4.45
nw::pcont $xkp $ykp v v

# ---- pins ------------------------------------------------------------------------
nw::pin A   input  0.605 1.025 [expr {$xa+0.085}] 1.355
nw::pin B   input  [expr {$xb-0.085}] 1.105 1.695 1.915
nw::pin CI  input  1.525 3.415 [expr {$xc+0.165}] 3.655
nw::pin CON input  [expr {$xkp-0.085}] 4.015 0.775 4.345
nw::pin CLK input  [expr {$xck-0.085}] 1.105 2.615 1.325
nw::pin S   output 2.905 4.165 [expr {$xsc+0.085}] 4.335
nw::cell_end
