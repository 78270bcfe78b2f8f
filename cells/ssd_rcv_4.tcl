# ssd_rcv_4 layout: reduced-swing to full-swing receiver, drive 4 (devices and
# sizes: schematics/ssd_rcv_4.spice).  The circuit is ssd_rcv_1's with MN1 as
# two fingers and the output inverter as four; the front end (clamp, island
# with the two MPI fingers, MNI) is drawn as in ssd_rcv_1, the upper row is
# its own.
# Width: 13 sites (5.98 um), set by the upper row: the four-finger output
# inverter, a free li1 channel at x 2.52 for AB, the cross-coupled pFETs, and
# the nFETs far enough right for the MN2 gate pad to clear the Q poly bar
# and far enough from the right edge for their n-implant to stay clear of
# the edge column.
#
# Lower row, left to right: clamp VPWR-MNLA-YC-MNLB-VPWR (lvt; gates joined
# by poly above it, V_REF met2 pin on track 2), island (tap +
# YC-MPIA-AB-MPIB-YC), MNI (AB-MNI-VGND).  A: MPI gates joined by poly above
# the island, li1 at y 1.735 to the A pin and the A column at x 5.0, which
# climbs across the VPWR rail to the MN1 gates.  AB: MPI drain to MNI drain
# on met1 (y 0.5); on li1 up the channel at x 2.52 across the VPWR rail (no
# met2 in the rail bands), then over the QB column on met1 (y 4.32) to the
# MN2 gate pad.
# Upper row (VPWR well strip y 2.865..4.135 above the island's keep-out;
# pFETs at y 3.045; the lvt nFETs at y 4.475, their lvtn 0.19 clear of the
# top edge):
#   output inverter: VPWR-MPOA-X-MPOB-VPWR-MPOC-X-MPOD-VPWR over
#   VGND-MNOA-X-MNOB-VGND-MNOC-X-MNOD-VGND, gates linked through the gap;
#   X columns x 0.72 and 1.58 joined on met1 (y 3.36), X pin on x 0.72.
#   cross-coupled pFETs QB-MP2-VPWR-MP1-Q (x 2.885) and nFETs
#   QB-MN2-VGND-MN1A-Q-MN1B-VGND (x 3.665, so that the MN2 gate pad clears
#   the Q poly bar).
#   Q: a poly bar (y 3.845) joins the output gates and the MP2 gate; its
#   contact at x 1.15 and the Q drains (MP1, MN1A) are joined on met1
#   (y 3.99).
#   QB: MN2 drain -> li1 at y 4.88 -> column x 3.03 (MP2 drain) -> below
#   the pFETs at y 2.645 to the MP1 gate pad.
nw::cell_begin ssd_rcv_4 13 island

# lower row, as ssd_rcv_1: clamp, island, MNI and the A pad
# (cells/parts/ssd_rcv_front.tcl); here A leaves at y 1.735 to x 5.0
source [file join [file dirname [info script]] parts ssd_rcv_front.tcl]
set xA 5.0
lassign $pb xpb ypb
nw::li [list $xpa $ya $xA $ya]
nw::li [list $xpb $ya $xpb $ypb]
nw::pin A input 4.285 1.445 [expr {$xA+0.085}] 1.955

# AB: MPI drain to MNI drain on met1 below; li1 up the channel at x 2.52
set xabn [nw::tx_of MNI.d]
nw::mcon $xab 1.115 v
nw::mcon $xabn 0.5 h
nw::m1 [list $xab 1.115 $xab 0.5 $xabn 0.5]
set xch 2.52
set yabm 4.32
nw::li [list $xab 1.115 $xab 2.25 $xch 2.25 $xch $yabm]

# ================= upper row =================
set yp 3.045
set yn 4.555
# ---- output inverter, four fingers
nw::stack 0.145 $yp {VPWR MPOA X MPOB VPWR MPOC X MPOD VPWR}
nw::stack 0.145 $yn {VGND MNOA X MNOB VGND MNOC X MNOD VGND}
foreach f {A B C D} { nw::gate_link MPO$f MNO$f }
foreach x {0.290 1.150 2.010} {
    nw::to_rail $x [ymid VPWR@$x] VPWR
    nw::to_rail $x [ymid VGND@$x] VGND
}
# X: pFET and nFET drains joined through the gap on li1, the two columns
# on met1 inside the pFET band
set yxm 3.36
foreach x {0.72 1.58} {
    nw::li [list $x 3.36 $x 4.755]
    nw::mcon $x $yxm h
}
nw::m1 [list 0.72 $yxm 1.58 $yxm]

# ---- cross-coupled pFETs
nw::stack 2.885 $yp {QB MP2 VPWR MP1 Q}
set xqbp [nw::tx_of MP2.d]
set xvp  [nw::tx_of MP2.s]
set xqp  [nw::tx_of MP1.d]
# VPWR: mcon and met1 down to the rail (keeps li1 below the pFETs free)
nw::mcon $xvp [ymid MP2.s] v
nw::m1 [list $xvp [ymid MP2.s] $xvp 2.72]
set gp1 [nw::gate MP1 b]

# ---- cross-coupled nFETs (lvt: 0.375 below the top edge, 0.34 above the n-well)
nw::stack 3.665 4.475 {QB MN2 VGND MN1A Q MN1B VGND} -ncont 1
set xqbn [nw::tx_of MN2.d]
set xqn  [nw::tx_of MN1A.d]
foreach k {MN2.s MN1B.s} { nw::to_rail [nw::tx_of $k] [ymid $k] VGND }

# ---- Q: poly bar over the output gates and the MP2 gate
set ybar 3.845
lassign [nw::T MPOA.g] - - - bl
lassign [nw::T MP2.g] - g2b g2t g2l g2r
nw::paint poly $bl [expr {$ybar-0.075}] $g2r [expr {$ybar+0.075}]
nw::paint poly $g2l [lindex [nw::T MP2.yd] 1] $g2r [expr {$ybar+0.075}]
set xqc 1.15
set yqc 4.015
nw::pcont $xqc $yqc h h
nw::mcon $xqc $yqc h
# Q on met1: bar contact -> y 3.87 -> MP1 drain; branch up to the MN1 drain
set yq 3.99
nw::mcon $xqp [ymid MP1.d] v
nw::mcon $xqn [ymid MN1A.d] v
nw::m1 [list $xqc $yqc $xqc $yq $xqp $yq $xqp [ymid MP1.d]]
nw::m1 [list $xqn $yq $xqn [ymid MN1A.d]]

# ---- QB: MN2 drain -> y 4.88 -> column (MP2 drain) -> y 2.645 -> MP1 pad
set yqt 4.88
nw::li [list $xqbn [ymid MN2.d] $xqbn $yqt $xqbp $yqt $xqbp [lindex $gp1 1] [lindex $gp1 0] [lindex $gp1 1]]
# (no notch between the column and the MN2 drain contact)
nw::paint locali [expr {$xqbp-0.085}] [lindex [nw::T MN2.d] 1] [expr {$xqbn+0.085}] [expr {$yqt+0.085}]

# ---- MN2 gate (AB): pad below the nFETs (0.19 from their diffusion), AB
# from the channel over the QB column on met1
lassign [nw::T MN2.g] xab2 n2b n2t n2l n2r
set yab2 4.2
nw::pcont $xab2 $yab2 v v
nw::paint poly $n2l $yab2 $n2r $n2b
nw::li [list $xab2 $yab2 $xab2 $yabm]
nw::mcon $xab2 $yabm h
nw::mcon $xch $yabm h
nw::m1 [list $xch $yabm $xab2 $yabm]

# ---- MN1A/MN1B gates (A): poly bar below the nFETs, contact under MN1B
lassign [nw::T MN1A.g] - a1b - a1l a1r
lassign [nw::T MN1B.g] xm1b a2b - a2l a2r
set ya2 4.2
nw::paint poly $a1l [expr {$ya2-0.075}] $a2r [expr {$ya2+0.075}]
nw::paint poly $a1l $ya2 $a1r $a1b
nw::paint poly $a2l $ya2 $a2r $a2b
nw::pcont $xm1b $ya2 h h
# (bar, gate columns and pad as one piece: no notches between them)
nw::paint poly $a1l [expr {$ya2-0.135}] [expr {$xm1b+0.165}] [expr {$ya2+0.135}]
# A column from the lower row
nw::li [list $xA $ya $xA $ya2 $xm1b $ya2]

# X pin on the x = 0.69 track
nw::pin X output 0.605 3.9 0.805 4.42
nw::cell_end
