# Lower row shared by ssd_rcv_1 and ssd_rcv_4 (sourced by both cell scripts
# after nw::cell_begin): the clamp MNLA/MNLB with the V_REF pin, the island
# with the two MPI fingers, MNI, and the MPI gates' poly pad for A.  The
# caller routes A from the pad (xpa, ya) and AB from xab to MNI; it also gets
# the proc ymid, pb (MNI's gate pad), xt, t1, t2, xb, xv1, xv2, xr.

# middle of a recorded contact column's li1
proc ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }

# clamp: VPWR columns joined on met1 and up to the rail at x 0.29
nw::stack 0.145 0.375 {VPWR MNLA YC MNLB VPWR}
set xv1 [nw::tx_of MNLA.d]
set xv2 [nw::tx_of MNLB.d]
nw::mcon $xv1 0.6 v
nw::mcon $xv2 0.6 v
nw::m1 [list $xv2 0.6 $xv1 0.6 $xv1 2.72]
# V_REF: gates joined by poly above the clamp, contact under the met2 pin
set xr [nw::supply_pin V_REF 2 signal]
lassign [nw::T MNLA.g] gla; lassign [nw::T MNLB.g] glb
set yr 1.31
nw::poly [list $gla 0.95 $gla $yr $xr $yr]
nw::poly [list $glb 0.95 $glb $yr]
nw::pcont $xr $yr v v
# (no notch between the contact pad and the MNLB gate column)
nw::paint poly [expr {$glb-0.075}] [expr {$yr-0.165}] $xr [expr {$yr+0.165}]
nw::li [list $xr $yr $xr 1.7]
nw::mcon $xr 1.7 v
nw::via1 $xr 1.7

# island: tap (left) + MPI as its two fingers MPIA, MPIB (schematic).
lassign [nw::island 1.665 0.635 3.6 1.595 left 0.41] xt t1 t2 xb
nw::stack $xb 0.815 {YC MPIA AB MPIB YC} -endext {0.015 0}
set xc1 [nw::tx_of YC@[nw::fmt [expr {$xb+0.16}]]]
set xc2 [nw::tx_of YC@[nw::fmt [expr {$xb+1.02}]]]
set xab [nw::tx_of AB@[nw::fmt [expr {$xb+0.59}]]]
set g1 [expr {$xb+0.375}]
set g2 [expr {$g1+0.43}]
# YC: clamp middle column -> y 2.1 -> tap; tap to the first source column;
# source columns joined below the diffusion
set xyc [nw::tx_of MNLA.s]
nw::li [list $xyc [ymid MNLA.s] $xyc 2.1 $xt 2.1 $xt 1.115 $xc1 1.115]
nw::li [list $xc1 1.115 $xc1 0.5 $xc2 0.5 $xc2 1.115]

# MNI
nw::stack 3.94 0.235 {AB MNI VGND}
set pb [nw::gate MNI t]
nw::to_rail [nw::tx_of MNI.s] 0.45 VGND

# A: MPI gates joined by poly above the diffusion, contact right of them
set ya 1.735
set xpa 3.3
nw::poly [list $g1 1.5 $g1 $ya $g2 $ya $g2 1.5]
nw::poly [list $g2 $ya $xpa $ya]
nw::pcont $xpa $ya v v
# (no notch between the contact pad and the second gate column)
nw::paint poly [expr {$g2-0.075}] [expr {$ya-0.165}] $xpa [expr {$ya+0.165}]
