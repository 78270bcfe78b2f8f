# dom_fa_carry_1 layout: plain domino full-adder carry half (devices and
# sizes: schematics/dom_fa_carry_1.spice), full well plan, 8 sites.  CON is
# the precharge node and a pin.  Drawn on the same scheme as dom_fa_sum_1:
# the pull-down split over the two nFET bands, the A and B gates of both
# halves joined by vertical poly columns across the pFET bands and the rail.
#   lower nFET band: CON-MNA1-~N1-MNB1-NF-MNF-VGND (the A.B branch and the
#     clocked foot)
#   upper nFET band: CON-MNC-N2-MNA2-NF-MNB2-N2 (the CI.(A+B) branch), one
#     column pitch left of the lower strip so A2 and B2 sit on the A1 and B1
#     columns.
#   lower pFET band, right: VPWR-MPC-CON-MPK-VPWR; MPC's gate joins MNF's by
#     a poly bar in the lower gap (CLK contact on it), MPK's contact sits
#     above it, jogged right (MPK's hvtp ends 0.39 from the right edge, where
#     the next row's tap cells bring theirs).
#   upper row, right: output inverter MPO / MNO, gates linked across the
#     upper gap, its CON contact under MPO near the precharge drain.
# Wiring:
#   CON  li1 column x 0.255 from the upper CON contact down to y 1.7, met1
#        lane y 1.7 to the precharge drain, met1 L (y 0.6) to the lower CON
#        contact, li1 riser from the precharge drain to the inverter gate.
#   NF   li1 riser from the lower NF contact (x 1.59) across the rail,
#        jogged right (x 1.785) past the B contact, over to the upper NF
#        contact along y 4.25 (under the upper strip).
#   N2   met1 over the upper strip (y 4.945).
#   CO   li1 column (MNO, MPO drains), jog right and down across the rail to
#        MPK's gate contact.
# Pins: A (lower gap), B (upper band), CI (upper gap), CLK (lower gap),
# CON (on its li1 column, upper band), CO (upper gap).
# Width: 8 sites (3.68 um).  The upper nFET band needs 0.225 (CON column and
# CI contact clearance) + 1.58 (upper strip) + 0.27 + 0.72 (MNO) = 2.80 um
# > 6 sites; in the lower pFET band the precharge/keeper strip starts 0.17
# right of the NF riser and MPK's hvtp ends 0.39 from the right edge.  MPK's
# gate contact must keep 0.37 from the right side (template rule npc_side:
# NPC 0.27 from the edge), which 7 sites (contact 0.18 from it) do not give.
nw::cell_begin dom_fa_carry_1 8 full

set D 0.08
# ---- pull-down strips ---------------------------------------------------------
set x0u [expr {0.145 + $D}]
set x0l [expr {$x0u + 0.43}]
nw::stack $x0u 4.555 {CON MNC N2 MNA2 NF MNB2 N2}
nw::stack $x0l 0.235 {CON MNA1 ~N1/0.28 MNB1 NF MNF VGND} -ncont 1
lassign [nw::T MNA1.g] xa; lassign [nw::T MNB1.g] xb
foreach d {A B} {
    lassign [nw::T MN${d}1.g] xm y1 y2 l r
    lassign [nw::T MN${d}2.g] - y3 y4
    nw::paint poly $l $y2 $r $y3
}
nw::cols {xcu MNC.d xcl MNA1.d xnfu MNA2.s xnfl MNB1.s xvgl MNF.s}
nw::to_rail $xvgl 0.45 VGND

# ---- precharge / keeper strip and CLK bar: cells/parts/dom_fa_precharge.tcl
# NF riser x in the lower band (overlaps the NF contact's li1)
set xr [expr {$xnfl - 0.07}]
set pre CON
source [file join [file dirname [info script]] parts dom_fa_precharge.tcl]

source [file join [file dirname [info script]] parts dom_fa_output.tcl]
# ---- output inverter (upper row, right) ------------------------------------
set x0i [expr {$x0u + 1.58 + 0.27}]
lassign [dfa_inverter $x0i CO] ol or
# CON contact under MPO, straight above the precharge drain
dfa_pre_contact $xpp $ol $or 1

# MPK gate contact above, jogged right (CO)
set xks [expr {$or + 0.21 + 0.135}]
set yks 2.235
dfa_keeper_pad $mpkl $mpkr $xks

# CO: inverter drains, jog right, down to MPK's contact
set xsc [nw::tx_of MNO.d]
dfa_out_route $xsc $xks

# ---- CON -----------------------------------------------------------------------
dfa_pre_route $xcu $xpp $xcl

# ---- NF --------------------------------------------------------------------------
set xj [expr {$xr + 0.195}]
nw::li [list $xr 0.6 $xr 3.07 $xj 3.07 $xj 4.25 $xnfu 4.25 $xnfu 4.6]

# ---- N2 on met1 over the upper strip --------------------------------------------
nw::join_m1 [list [nw::tx_of MNC.s] [nw::tx_of MNB2.d]] 4.945

# ---- input contacts ------------------------------------------------------------
# A: lower gap, on its column
nw::pcont $xa 1.19 v v
# B: upper band
nw::pcont $xb 3.5 v v
# CI: under MNC, jogged right 0.01
set xkp [dfa_under_pad MNC]

# ---- pins ------------------------------------------------------------------------
nw::pin A   input  0.605 1.025 [expr {$xa+0.085}] 1.355
nw::pin B   input  1.065 3.335 [expr {$xb+0.085}] 3.665
nw::pin CI  input  [expr {$xkp-0.085}] 4.015 0.775 4.345
nw::pin CLK input  [expr {$xck-0.085}] 1.105 2.155 1.325
nw::pin CO  output 2.445 4.165 [expr {$xsc+0.085}] 4.335
nw::pin CON output 0.145 3.40 0.34 3.75
nw::cell_end
