# ssdv_inv_rs_1 layout: reordered reduced-swing inverter with the MPI body on
# VPB (devices and sizes: build/sch/ssdv_inv_rs_1.spice, made from
# schematics/ssd_inv_rs_1.spice).
# Lower row: clamp MNL (YC-MNL-VPWR); its VPWR contact goes up to the rail on
# met1, its gate contact (jogged right, under that met1) takes V_REF on li1
# from the met2 pin (track 2).  YC runs straight up on li1 at x=0.29.
# Upper row: MPI (YC-MPI-Y) over MNI (VGND-MNI-Y), gates linked; the A contact
# sits on the link, jogged left; Y runs straight between the drains at x=0.72.
# VGND reaches its rail on met1 (no li1 at the outer rails).
nw::cell_begin ssdv_inv_rs_1 3 full

# middle of a recorded contact column's li1
proc ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }

# --- lower row: clamp ----------------------------------------------------------
nw::stack 0.145 0.235 {YC MNL VPWR} -ncont 1
set xv [nw::tx_of MNL.d]
set yv [ymid MNL.d]
nw::mcon $xv $yv v
nw::m1 [list $xv $yv $xv 2.72]
lassign [nw::T MNL.g] xl
set pl [expr {$xl+0.125}]
nw::poly [list $xl 0.81 $xl 1.16 $pl 1.16]
nw::pcont $pl 1.16 v v

# V_REF: met2 pin on track 2, via and mcon, li1 to the MNL gate contact
set xr [nw::supply_pin V_REF 2 signal]
nw::via1 $xr 1.16
nw::mcon $xr 1.16 v
nw::li [list $pl 1.16 $xr 1.16]

# --- upper row: inverter ---------------------------------------------------------
nw::stack 0.145 2.955 {YC MPI Y} -ncont 2
nw::stack 0.145 4.555 {VGND MNI Y} -ncont 1
nw::gate_link MPI MNI
# VGND on met1 straight up from the contact (no li1 at the rail, where
# cells and taps across the rail bring theirs)
set xg [nw::tx_of MNI.s]
set yg [ymid MNI.s]
nw::mcon $xg $yg v
nw::m1 [list $xg $yg $xg [nw::r cell_h]]
lassign [nw::T MNI.g] xgi
set pa [expr {$xgi-0.125}]
# 4.20 keeps its li1 clear of the MNI contacts; a taller MPI pushes it up
set ya [expr {max(4.20, [lindex [nw::T MPI.yd] 1]+0.32)}]
nw::pcont $pa $ya v v

# YC straight up from the clamp to the MPI source
set xyc [nw::tx_of MNL.s]
nw::li [list $xyc [ymid MNL.s] $xyc [ymid MPI.s]]
# Y straight between the drains
set xy [nw::tx_of MPI.d]
nw::li [list $xy [ymid MPI.d] $xy [ymid MNI.d]]

# --- pins ------------------------------------------------------------------------
nw::pin A input 0.145 [expr {$ya-0.165}] [expr {$pa+0.085}] [expr {$ya+0.165}]
nw::pin Y output [expr {$xy-0.115}] 3.145 [expr {$xy+0.085}] 3.655
nw::cell_end
