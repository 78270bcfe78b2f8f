# ssd_rcv_4 layout: reduced-swing to full-swing receiver, drive 4 (devices and
# sizes: schematics/ssd_rcv_4.spice).  The circuit is ssd_rcv_1's with MN1 as
# two fingers and the output inverter as four; the front end (clamp, island
# with the two MPI fingers, MNI) is drawn as in ssd_rcv_1, the upper row is
# new.
# Width: 11 sites (5.06 um), set by the island: its n-well (1.665..3.6) must
# stay island_edge = 1.46 from both cell sides; the upper row (output
# inverter 2.01 + cross-coupled pair) fits in the same width.
#
# Lower row, left to right: clamp VPWR-MNLA-YC-MNLB-VPWR (gates joined by
# poly above it, V_REF met2 pin on track 2), island (tap + YC-MPIA-AB-MPIB-YC),
# MNI (AB-MNI-VGND).  A: MPI gates joined by poly above the island, li1 at
# y 1.735 to the A pin and the A column at x 4.55, which climbs across the
# VPWR rail to the MN1 gates.  AB: MPI drain to MNI drain on met1 (y 0.5),
# and on met2 (x 2.845) up to the MN2 gate pad in the upper row.
# Upper row (VPWR well strip y 2.865..4.135 above the island's keep-out;
# pFETs at y 3.045):
#   output inverter: VPWR-MPOA-X-MPOB-VPWR-MPOC-X-MPOD-VPWR over
#   VGND-MNOA-X-MNOB-VGND-MNOC-X-MNOD-VGND, gates linked through the gap;
#   X columns x 0.72 and 1.58 joined on met1 (y 3.36), X pin on x 0.72.
#   cross-coupled pFETs QB-MP2-VPWR-MP1-Q (x 2.425) and nFETs
#   QB-MN2-VGND-MN1A-Q-MN1B-VGND (x 2.60).
#   Q: a poly bar (y 3.845) joins the output gates and the MP2 gate; its
#   contact at x 1.15 and the Q drains (MP1 x 4.13, MN1 x 3.605) are joined
#   on met1 (y 3.99).
#   QB: MN2 drain -> li1 at y 4.88 -> column x 2.57 (MP2 drain) -> below
#   the pFETs at y 2.645 to the MP1 gate pad.
nw::cell_begin ssd_rcv_4 11 island

# lower row, as ssd_rcv_1: clamp, island, MNI and the A pad
# (cells/parts/ssd_rcv_front.tcl); here A leaves at y 1.735 to x 4.55
source [file join [file dirname [info script]] parts ssd_rcv_front.tcl]
set xA 4.55
lassign $pb xpb ypb
nw::li [list $xpa $ya $xA $ya]
nw::li [list $xpb $ya $xpb $ypb]
nw::pin A input 4.285 1.445 [expr {$xA+0.085}] 1.955

# AB: MPI drain to MNI drain on met1 below; met2 up to the upper row
set xabn [nw::tx_of MNI.d]
nw::mcon $xab 1.115 v
nw::mcon $xabn 0.5 h
nw::m1 [list $xab 1.115 $xab 0.5 $xabn 0.5]
nw::via1 $xab 1.115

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
nw::stack 2.425 $yp {QB MP2 VPWR MP1 Q}
set xqbp [nw::tx_of MP2.d]
set xvp  [nw::tx_of MP2.s]
set xqp  [nw::tx_of MP1.d]
# VPWR: mcon and met1 down to the rail (keeps li1 below the pFETs free)
nw::mcon $xvp [ymid MP2.s] v
nw::m1 [list $xvp [ymid MP2.s] $xvp 2.72]
set gp1 [nw::gate MP1 b]

# ---- cross-coupled nFETs
nw::stack 2.60 $yn {QB MN2 VGND MN1A Q MN1B VGND} -ncont 1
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
# Q on met1: bar contact -> y 3.99 -> MP1 drain; branch up to the MN1 drain
set yq 3.99
nw::mcon $xqp [ymid MP1.d] v
nw::mcon $xqn [ymid MN1A.d] v
nw::m1 [list $xqc $yqc $xqc $yq $xqp $yq $xqp [ymid MP1.d]]
nw::m1 [list $xqn $yq $xqn [ymid MN1A.d]]

# ---- QB: MN2 drain -> y 4.88 -> column x 2.57 -> y 2.645 -> MP1 pad
set yqt 4.88
nw::li [list $xqbn [ymid MN2.d] $xqbn $yqt $xqbp $yqt $xqbp [lindex $gp1 1] [lindex $gp1 0] [lindex $gp1 1]]
# (no notch between the column and the MN2 drain contact)
nw::paint locali [expr {$xqbp-0.085}] [lindex [nw::T MN2.d] 1] [expr {$xqbn+0.085}] [expr {$yqt+0.085}]

# ---- MN2 gate (AB): pad below the nFETs, met2 from the lower row
lassign [nw::T MN2.g] - n2b n2t n2l n2r
set xab2 2.94
set yab2 4.28
nw::pcont $xab2 $yab2 h v
nw::paint poly $n2l $yab2 $n2r $n2b
nw::mcon $xab2 4.34 h
nw::via1 $xab2 4.34 h
nw::m2 [list $xab 1.115 $xab 4.34 $xab2 4.34]

# ---- MN1A/MN1B gates (A): poly bar below the nFETs, contact under MN1B
lassign [nw::T MN1A.g] - a1b - a1l a1r
lassign [nw::T MN1B.g] xm1b a2b - a2l a2r
set ya2 4.28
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
