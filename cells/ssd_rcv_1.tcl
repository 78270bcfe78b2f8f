# ssd_rcv_1 layout: reduced-swing to full-swing receiver (devices and sizes:
# schematics/ssd_rcv_1.spice).
# Lower row, left to right: clamp VPWR-MNLA-YC-MNLB-VPWR (gates joined by
# poly above it, V_REF met2 pin on track 2), island (tap + MPI as two fingers
# YC-MPI-AB-MPI-YC), MNI (AB-MNI-VGND).
#  MPI (W from the schematic) does not fit an island as one finger: an
#  island is at most 2.025 - 0.635 = 1.39 high (VPWR strip rule), i.e.
#  W <= 1.03.  It is drawn as two fingers of W/2 in parallel (netgen adds
#  parallel widths).
#  YC: clamp middle column up to y 2.1, right to the tap; the two MPI source
#  columns joined below the diffusion (y 0.5).  VPWR of the clamp: both
#  columns joined on met1 at y 0.6, up to the rail at x 0.29.
#  A: MPI gates joined by poly above the diffusion, contact at x 3.3, li1 at
#  y 1.735 to the MNI gate (x 4.30); the A pin and riser at x 4.30.
#  AB: MPI drain to MNI drain on met1 (y 0.5); riser x 2.845 -> y 2.25 ->
#  x 3.20.
# Upper row (VPWR well strip y 2.865..4.135; pFETs raised to y 3.045 to keep
# 0.18 inside it above the island's keep-out): output inverter MPO/MNO at
# the left (X pin on the x = 0.23 track), cross-coupled MP1/MP2 (pFET band)
# and MN1/MN2 (nFET band, right).  A (x 4.30) and AB (x 3.20) climb on li1
# across the VPWR rail to the MN1/MN2 gates; Q returns left on met1 at
# y 4.40, QB on li1.  MP1/MP2 gates: MP1 (QB) contact on top, MP2 (Q) below
# the pFETs on the Q li1 line that also feeds the inverter gate.
nw::cell_begin ssd_rcv_1 11 island

# lower row: clamp, island, MNI and the A pad (cells/parts/ssd_rcv_front.tcl)
source [file join [file dirname [info script]] parts ssd_rcv_front.tcl]
set xA 4.30
lassign $pb xpb ypb
nw::li [list $xpa $ya $xA $ya $xA $ypb $xpb $ypb]
nw::pin A input [expr {$xA-0.085}] 1.445 4.455 1.955

# AB: MPI drain to MNI drain on met1 below
set xabn [nw::tx_of MNI.d]
nw::mcon $xab 1.115 v
nw::mcon $xabn 0.5 h
nw::m1 [list $xab 1.115 $xab 0.5 $xabn 0.5]

# ---------------- upper row ----------------
# output inverter, gate column x 0.505
set yp 3.045
nw::stack 0.145 $yp {X MPO VPWR}
nw::stack 0.145 4.555 {X MNO VGND}
nw::gate_link MPO MNO
set pq [nw::gate MPO b]
set xpv [nw::tx_of MPO.s]
nw::mcon $xpv [ymid MPO.s] v
nw::m1 [list $xpv [ymid MPO.s] $xpv 2.72]
nw::to_rail [nw::tx_of MNO.s] 4.8 VGND
set xx [nw::tx_of MPO.d]
nw::li [list $xx [ymid MPO.d] $xx 4.8]

# cross-coupled pFETs
nw::stack 1.135 $yp {Q MP1 VPWR MP2 QB}
set xq  [nw::tx_of MP1.d]
set xqb [nw::tx_of MP2.d]
set xvm [nw::tx_of MP1.s]
nw::mcon $xvm [ymid MP1.s] v
nw::m1 [list $xvm [ymid MP1.s] $xvm 2.72] 0.23
set gp1 [nw::gate MP1 t]
set gp2 [nw::gate MP2 b]

# cross-coupled nFETs
nw::stack 3.31 4.475 {QB MN2 VGND MN1 Q}
nw::to_rail [nw::tx_of MN1.s] 4.8 VGND
set n2 [nw::gate MN2 b 0 -0.06]
set n1 [nw::gate MN1 b 0 0.06]

# Q: inverter gate, MP2 gate, MP1 drain (li1), MN1 drain (met1 at y 4.40)
set yq [lindex $pq 1]
nw::li [list [lindex $pq 0] $yq [lindex $gp2 0] $yq]
# (met1 at y 4.40, below the VGND straps of MNO and MN1)
set ym 4.40
nw::li [list $xq $yq $xq 4.88]
nw::mcon $xq $ym
set xqn [nw::tx_of MN1.d]
nw::mcon $xqn 4.65 v
nw::m1 [list $xq $ym $xqn $ym $xqn 4.65]
nw::paint metal1 [expr {$xqn-0.115}] [expr {$ym-0.07}] [expr {$xqn+0.115}] 4.65

# QB: MN2 drain, MP2 drain, MP1 gate (li1)
set xqbn [nw::tx_of MN2.d]
nw::li [list $xqbn 4.88 $xqb 4.88 $xqb [ymid MP2.d]]
nw::li [list $xqb [lindex $gp1 1] [lindex $gp1 0] [lindex $gp1 1]]

# AB and A climb to the MN2 / MN1 gates
set xAB 3.20
nw::li [list $xab 1.115 $xab 2.25 $xAB 2.25 $xAB [lindex $n2 1] [lindex $n2 0] [lindex $n2 1]]
nw::li [list $xA $ya $xA [lindex $n1 1] [lindex $n1 0] [lindex $n1 1]]

# X pin on the x = 0.23 track
nw::pin X output 0.145 3.2 [expr {$xx+0.085}] 4.93
nw::cell_end
