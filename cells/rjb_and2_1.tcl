# rjb_and2_1 layout: Rjoub small-swing domino AND2 (devices and sizes:
# schematics/rjb_and2_1.spice).
# Lower row (dom_and2_1's lower row without the keeper): pull-down stack
# PRE-MNA-MNB-MNF-VGND on the left, precharge VPWR-MPC-PRE on its right.  PRE
# runs on met1 above the stack (y 0.735..0.875) to x=1.94 and up on li1 from
# there, across the VPWR rail, to the keeper's drain in the upper row.
# V_REF: met2 pin on track 2 (x=1.15), via and mcon at y=1.60, li1 straight
# up at x=1.15 across the VPWR rail, over the keeper gate, to the MNL1 gate.
# Upper row: the long keeper MPK (hvt, L 1.0) as VPWR-MPK-PRE on the left,
# MPI (YN-MPI-VPWR) on the right with MNI (X-MNI-VGND) below it, gates
# linked; the PRE contact of MPI/MNI sits under the VPWR rail (li1 branch of
# the PRE riser at y=2.635).  MNL1 (YN-MNL1-X) left of MNI; X joins the two
# nFETs on li1, comes down at x=1.94 to the keeper gate contact above MPK and
# holds the X pin there.  YN goes on met1 from MNL1 to the MPI drain.
# Both VGND contacts reach their rails through nw::to_rail (mcon + met1).
nw::cell_begin rjb_and2_1 7 full

# --- lower row ---------------------------------------------------------------
# pull-down stack; A low (jog left), B high (jog left), CLK low (jog right)
# with poly to MPC
nw::stack 0.145 0.235 {PRE MNA ~N1 MNB ~N2 MNF VGND} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa 1.16 [expr {$xa-0.06}] 1.16]
nw::pcont [expr {$xa-0.06}] 1.16 v h
set pb [expr {$xb-0.125}]
nw::poly [list $xb 0.81 $xb 1.70 $pb 1.70]
nw::pcont $pb 1.70 v v
set xg [nw::tx_of VGND@1.440]
nw::to_rail $xg 0.45 VGND

# precharge: VPWR-MPC-PRE, PRE contact on the riser column x=1.94
nw::stack 1.365 1.485 {VPWR MPC PRE}
nw::to_rail [nw::tx_of MPC.s] 1.7 VPWR
lassign [nw::T MPC.g] xc
nw::poly [list $xf 0.81 $xf 1.16 $xc 1.16 $xc 1.42]
nw::pcont [expr {$xf+0.06}] 1.16 v h

# PRE: met1 from the stack end to the riser, li1 up into the upper row
set xp1 [nw::tx_of MNA.d]
set xpr [nw::tx_of MPC.d]
nw::mcon $xp1 0.59 v
nw::paint metal1 [expr {$xp1-0.115}] 0.735 [expr {$xpr+0.145}] 0.875
nw::mcon $xpr 0.775

# V_REF: met2 pin on track 2, via and mcon, li1 straight up
set xr [nw::supply_pin V_REF 2 signal]
nw::via1 $xr 1.65
nw::mcon $xr 1.65 v

# --- upper row ---------------------------------------------------------------
set ybp 2.955
set ybn 4.555
nw::stack 0.515 $ybp {VPWR MPK PRE}
nw::stack 2.355 $ybp {YN MPI VPWR} -ncont 1
nw::stack 2.355 $ybn {X MNI VGND} -ncont 1
nw::stack 1.365 $ybn {YN MNL1 X} -ncont 1
nw::gate_link MPI MNI
nw::to_rail [nw::tx_of MPK.s] 3.155 VPWR
nw::to_rail [nw::tx_of MPI.s] 3.27 VPWR
lassign [nw::T MNI.s] xg2 g1 g2
nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND

# PRE riser and its branch under the VPWR rail to the MPI/MNI gate contact
set ypk [lindex [nw::T MPK.d] 2]
nw::li [list $xpr 0.775 $xpr [expr {$ypk-0.085}]]
lassign [nw::T MPI.g] xm
set pm [expr {$xm-0.125}]
set ypp 2.635
nw::poly [list $xm 2.85 $xm $ypp $pm $ypp]
nw::pcont $pm $ypp v v
nw::li [list $xpr $ypp $pm $ypp]

# V_REF riser to the MNL1 gate contact (in the gap, jogged left)
lassign [nw::T MNL1.g] xl
set pl [expr {$xl-0.21}]
set ypl 4.28
nw::poly [list $xl 4.45 $xl $ypl $pl $ypl]
nw::pcont $pl $ypl v h
nw::li [list $xr 1.65 $xr $ypl $pl $ypl]

# X: the two nFET contacts joined, down at x=1.94 to the keeper gate contact
set yx 4.80
set xx1 [nw::tx_of MNL1.s]; set xx2 [nw::tx_of MNI.d]
nw::li [list $xx1 $yx $xx2 $yx]
set pk 1.55
set ypkg 3.695
nw::paint poly [expr {$pk-0.135}] 3.45 [expr {$pk+0.135}] $ypkg
nw::pcont $pk $ypkg v v
nw::li [list $pk $ypkg $xx1 $ypkg $xx1 $yx]
# (li1 block between the pin and the column: no same-net notch)
nw::paint locali 1.465 3.61 [expr {$xx1+0.085}] 3.995

# YN on met1: MNL1 drain to MPI drain
set xy1 [nw::tx_of MNL1.d]
lassign [nw::T MNL1.d] - y1a y1b
set yy1 [expr {($y1a+$y1b)/2.0}]
set xy2 [nw::tx_of MPI.d]
nw::mcon $xy1 $yy1 h
nw::mcon $xy2 3.27 v
nw::m1 [list $xy1 $yy1 $xy2 $yy1 $xy2 3.27]

# --- pins --------------------------------------------------------------------
nw::pin A   input  0.145 1.075 0.315 1.615
nw::li [list 0.23 1.16 [expr {$xa-0.06}] 1.16]
nw::pin B   input  0.49 1.445 [expr {$pb+0.085}] 1.955
nw::pin CLK input  1.065 1.075 1.455 1.275
nw::pin X   output 1.465 3.53 1.695 3.995
nw::cell_end
