# ssd_inv_rs_1 layout: reordered reduced-swing inverter, MPI in an n-well
# island tied to its source YC (devices and sizes: schematics/ssd_inv_rs_1.spice).
# Lower row, left to right: clamp MNL, island (tap + MPI), MNI.  The VPWR
# well runs as a strip through the upper row.
nw::cell_begin ssd_inv_rs_1 10 island

# clamp MNL: VPWR to the rail on met1 (keeps li1 clear beside the V_REF gate)
nw::stack 0.145 0.235 {VPWR MNL YC} -ncont 1
set xv [nw::tx_of MNL.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr [nw::gate MNL t]

# island: tap + MPI (n-well 0.635 above the cell edge); YC joins clamp,
# tap and MPI source on li1 at y 0.64, below the island's contacts
lassign [nw::island 1.46 0.635 2.97 1.645 left 0.41] xt t1 t2 xb
nw::stack $xb 0.815 {YC MPI Y} -endext {0.015 0}
set xs [nw::tx_of MPI.s]
nw::li [list $xt $t1 $xt 0.64]
nw::li [list $xs 1.0 $xs 0.64]
nw::li [list [nw::tx_of MNL.s] 0.64 $xs 0.64]
set pa [nw::gate MPI t]

# MNI
nw::stack 3.31 0.315 {Y MNI VGND}
set pb [nw::gate MNI t]
nw::to_rail [nw::tx_of MNI.s] 0.4 VGND
nw::li [list [nw::tx_of MPI.d] 1.0 [nw::tx_of MPI.d] 0.51 [nw::tx_of MNI.d] 0.51]

# V_REF: met2 pin on track 1, via and mcon, li1 to the clamp gate
set xr [nw::supply_pin V_REF 1 signal]
nw::via1 $xr 1.7
nw::mcon $xr 1.7 v
nw::li [list $xr 1.7 [lindex $pr 0] 1.7 [lindex $pr 0] [lindex $pr 1]]

# A joins both gates on the y = 1.87 track
nw::li [list [lindex $pb 0] [lindex $pb 1] [lindex $pb 0] 1.87]
nw::pin A input [expr {[lindex $pa 0]-0.085}] 1.785 [expr {[lindex $pb 0]+0.085}] 1.955
nw::pin Y output 2.54 0.425 3.52 0.595
nw::cell_end
