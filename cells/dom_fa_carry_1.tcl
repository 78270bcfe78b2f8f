# dom_fa_carry_1 layout: plain domino full-adder carry half (devices and
# sizes: schematics/dom_fa_carry_1.spice), full well plan, 7 sites.  CON is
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
# Width: 7 sites (3.22 um).  The upper nFET band needs 0.225 (CON column and
# CI contact clearance) + 1.58 (upper strip) + 0.27 + 0.72 (MNO) = 2.80 um
# > 6 sites; in the lower pFET band the precharge/keeper strip starts 0.17
# right of the NF riser and MPK's hvtp ends 0.39 from the right edge.
nw::cell_begin dom_fa_carry_1 7 full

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
set xcu [nw::tx_of MNC.d]
set xcl [nw::tx_of MNA1.d]
set xnfu [nw::tx_of MNA2.s]
set xnfl [nw::tx_of MNB1.s]
set xvgl [nw::tx_of MNF.s]
nw::to_rail $xvgl 0.45 VGND

# ---- precharge / keeper strip (lower pFET band) -------------------------------
# NF riser x in the lower band (overlaps the NF contact's li1)
set xr [expr {$xnfl - 0.07}]
set x0p [expr {$xr + 0.085 + 0.17 + 0.085 - 0.145}]
nw::stack $x0p 1.485 {VPWR MPC CON MPK VPWR}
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

# ---- output inverter (upper row, right) ------------------------------------
set x0i [expr {$x0u + 1.58 + 0.27}]
nw::stack $x0i 4.555 {VGND MNO CO}
nw::stack $x0i 2.955 {VPWR MPO CO}
nw::gate_link MPO MNO
lassign [nw::T MPO.g] xo - - ol or
set xvo [nw::tx_of MPO.s]
set xso [nw::tx_of MPO.d]
nw::to_rail [nw::tx_of MNO.s] 4.9 VGND
nw::mcon $xvo 3.25 v
nw::m1 [list $xvo 3.25 $xvo 2.72]
# CON contact under MPO (li1 horizontal), straight above the precharge drain
set ypo 2.635
nw::paint poly $ol $ypo $or 2.96
nw::pcont $xpp $ypo v h
nw::paint poly $xpp [expr {$ypo-0.165}] $or [expr {$ypo+0.165}]
nw::li [list $xpp 1.7 $xpp $ypo]

# MPK gate contact above, jogged right (CO)
set xks [expr {$or + 0.21 + 0.135}]
set yks 2.235
nw::paint poly $mpkl 1.9 $mpkr 2.22
nw::paint poly $mpkl 2.07 $xks 2.22
nw::pcont $xks $yks v v

# CO: inverter drains, jog right, down to MPK's contact
set xsc [nw::tx_of MNO.d]
nw::li [list $xsc 3.2 $xsc 4.8]
nw::li [list $xsc 3.0 $xks 3.0 $xks $yks]

# ---- CON -----------------------------------------------------------------------
set xpc 0.255
nw::li [list $xpc 1.7 $xpc 4.6 $xcu 4.6]
nw::mcon $xpc 1.7 v
nw::m1 [list $xpc 1.7 $xpp 1.7]
nw::mcon $xpp 1.695 h
nw::mcon $xcl 0.6 h
nw::m1 [list $xcl 0.6 $xpc 0.6 $xpc 1.7]

# ---- NF --------------------------------------------------------------------------
set xj [expr {$xr + 0.195}]
nw::li [list $xr 0.6 $xr 3.07 $xj 3.07 $xj 4.25 $xnfu 4.25 $xnfu 4.6]

# ---- N2 on met1 over the upper strip --------------------------------------------
set xn21 [nw::tx_of MNC.s]; set xn22 [nw::tx_of MNB2.d]
nw::mcon $xn21 4.945 h
nw::mcon $xn22 4.945 h
nw::m1 [list $xn21 4.945 $xn22 4.945]

# ---- input contacts ------------------------------------------------------------
# A: lower gap, on its column
nw::pcont $xa 1.19 v v
# B: upper band
nw::pcont $xb 3.5 v v
# CI: under MNC, jogged right 0.01
lassign [nw::T MNC.g] xk - - kl kr
set xkp [expr {$xk + 0.01}]
set ykp 4.18
nw::paint poly $kl $ykp $kr 4.45
nw::pcont $xkp $ykp v v

# ---- pins ------------------------------------------------------------------------
nw::pin A   input  0.605 1.025 [expr {$xa+0.085}] 1.355
nw::pin B   input  1.065 3.335 [expr {$xb+0.085}] 3.665
nw::pin CI  input  [expr {$xkp-0.085}] 4.015 0.775 4.345
nw::pin CLK input  [expr {$xck-0.085}] 1.105 2.155 1.325
nw::pin CO  output 2.445 4.165 [expr {$xsc+0.085}] 4.335
nw::pin CON output 0.145 3.40 [expr {$xpc+0.085}] 3.75
nw::cell_end
