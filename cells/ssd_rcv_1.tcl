# ssd_rcv_1 layout: reduced-swing to full-swing receiver (devices and sizes:
# schematics/ssd_rcv_1.spice).
# Lower row, left to right: clamp MNL (gate V_REF, met2 pin on track 1),
# island (tap + MPI, body/source YC), MNI.  A joins the MPI and MNI gates on
# met1 (AB runs up on li1 beneath it); the A pin is li1 at y 1.53 right of MNI.
# Upper row (full VPWR well): output inverter MPO/MNO at the left (X pin on
# the x = 0.23 track), cross-coupled MP1/MP2 (pFET band) and MN1/MN2 (nFET
# band, right).  A (x 4.30) and AB (x 3.20) climb on li1 across the VPWR rail
# to the MN1/MN2 gates; Q returns left on met1 at y 4.88, QB on li1.
# MP1/MP2 gates: MP1 (QB) contact on top, MP2 (Q) below the pFETs on the
# Q li1 line at y 2.555 that also feeds the inverter gate.
nw::cell_begin ssd_rcv_1 10 island

# ---------------- lower row ----------------
# clamp MNL: VPWR to the rail on met1
nw::stack 0.145 0.235 {VPWR MNL YC}
set xv [nw::tx_of MNL.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr [nw::gate MNL t]

# island: tap + MPI; YC joins clamp, tap and MPI source
lassign [nw::island 1.46 0.135 2.97 1.145 left 0.41] xt t1 t2 xb
nw::stack $xb 0.315 {YC MPI AB} -endext {0.015 0}
nw::li [list [nw::tx_of MNL.s] 0.64 [nw::tx_of MPI.s] 0.64]
set pa [nw::gate MPI t]

# MNI
nw::stack 3.31 0.315 {AB MNI VGND}
set pb [nw::gate MNI t]
nw::to_rail [nw::tx_of MNI.s] 0.4 VGND
nw::li [list [nw::tx_of MPI.d] 0.51 [nw::tx_of MNI.d] 0.51]

# V_REF: met2 pin on track 1, via and mcon, li1 to the clamp gate
set xr [nw::supply_pin V_REF 1 signal]
nw::via1 $xr 1.7
nw::mcon $xr 1.7 v
nw::li [list $xr 1.7 [lindex $pr 0] 1.7 [lindex $pr 0] [lindex $pr 1]]

# A: MPI gate to MNI gate on met1 at y 1.365; pin on li1 at y 1.53
set ya 1.365
lassign $pa xpa ypa; lassign $pb xpb ypb
nw::mcon $xpa $ya
nw::li [list $xpb $ypb $xpb 1.53]
nw::mcon $xpb $ya
nw::m1 [list $xpa $ya $xpb $ya]
set xA 4.30
nw::pin A input [expr {$xpb-0.085}] 1.445 4.455 1.615

# ---------------- upper row ----------------
# output inverter, gate column x 0.505
nw::stack 0.145 2.955 {X MPO VPWR}
nw::stack 0.145 4.555 {X MNO VGND}
nw::gate_link MPO MNO
set pq [nw::gate MPO b]
set xpv [nw::tx_of MPO.s]
nw::mcon $xpv 3.28 v
nw::m1 [list $xpv 3.28 $xpv 2.72]
nw::to_rail [nw::tx_of MNO.s] 4.8 VGND
set xx [nw::tx_of MPO.d]
nw::li [list $xx 3.1 $xx 4.8]

# cross-coupled pFETs
nw::stack 1.135 2.955 {Q MP1 VPWR MP2 QB}
set xq  [nw::tx_of MP1.d]
set xqb [nw::tx_of MP2.d]
set xv2 [nw::tx_of VPWR@[nw::fmt [expr {1.135+0.925}]]]
nw::mcon $xv2 3.165 v
nw::m1 [list $xv2 3.165 $xv2 2.72] 0.23
set g1 [nw::gate MP1 t]
set g2 [nw::gate MP2 b]

# cross-coupled nFETs
nw::stack 3.31 4.555 {QB MN2 VGND MN1 Q}
nw::to_rail [nw::tx_of MN1.s] 4.8 VGND
set n2 [nw::gate MN2 b 0 -0.06]
set n1 [nw::gate MN1 b 0 0.06]

# Q: inverter gate, MP2 gate, MP1 drain (li1 y 2.555 / x xq), MN1 drain (met1)
set yq [lindex $pq 1]
nw::li [list [lindex $pq 0] $yq [lindex $g2 0] $yq]
nw::li [list $xq $yq $xq 4.88]
nw::mcon $xq 4.88
set xqn [nw::tx_of MN1.d]
nw::mcon $xqn 4.88
nw::m1 [list $xq 4.88 $xqn 4.88]

# QB: MN2 drain, MP2 drain, MP1 gate (li1)
set xqbn [nw::tx_of MN2.d]
nw::li [list $xqbn 4.88 $xqb 4.88 $xqb 3.1]
nw::li [list $xqb [lindex $g1 1] [lindex $g1 0] [lindex $g1 1]]

# AB and A climb to the MN2 / MN1 gates
set xAB 3.20
nw::li [list [nw::tx_of MNI.d] 0.51 $xAB 0.51 $xAB [lindex $n2 1] [lindex $n2 0] [lindex $n2 1]]
# fill the notch between the AB riser and the MNI drain column
nw::paint locali $xAB 0.425 [nw::tx_of MNI.d] [lindex [nw::T MNI.d] 2]
nw::li [list $xA 1.53 $xA [lindex $n1 1] [lindex $n1 0] [lindex $n1 1]]

# X pin on the x = 0.23 track
nw::pin X output 0.145 3.0 [expr {$xx+0.085}] 4.93
nw::cell_end
