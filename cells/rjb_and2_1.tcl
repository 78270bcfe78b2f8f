# rjb_and2_1 layout: Rjoub small-swing domino AND2 (devices and sizes:
# schematics/rjb_and2_1.spice).
# Lower row (dom_and2_1's lower row, mirrored): precharge MPC and keeper MPK
# on the left (VPWR-MPK-PRE-MPC-VPWR), pull-down stack VGND-MNF-MNB-MNA-PRE on
# the right.  PRE runs on met1 along the stack (y=0.775) and up on li1 at
# x=1.145.  Both VGND contacts reach their rails on met1 (no li1 at the
# outer rails).
# Upper row, left to right: MNI (VGND-MNI-X), MNL1 (X-MNL1-YN) and MPI
# (YN-MPI-VPWR, upper pFET band) with YN straight up on li1 at x=2.41.
# PRE reaches the MNI and MPI gates on met1 at y=4.20; X leaves the
# upper nFETs between them on li1 (x=1.70), jogs left above the VPWR rail and
# comes down at x=0.365 to the keeper gate and the X pin; V_REF goes from the
# met2 pin (track 4) up on li1 at x=2.07 to the MNL1 gate.
nw::cell_begin rjb_and2_1 7 full

# --- lower row ---------------------------------------------------------------
# pull-down stack; A low (jog right), B high, CLK low (jog left) with poly to MPC
nw::stack 1.635 0.235 {VGND MNF ~N2 MNB ~N1 MNA PRE} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa 1.16 [expr {$xa+0.06}] 1.16]
nw::pcont [expr {$xa+0.06}] 1.16 v h
nw::poly [list $xb 0.81 $xb 1.70]
nw::pcont [expr {$xb+0.06}] 1.70 v v
# VGND on met1 straight down from the contact (no li1 at the rail, where
# the cells and taps across the rail bring theirs)
set xg [nw::tx_of MNF.s]
nw::mcon $xg 0.45 h
nw::paint metal1 [expr {$xg-0.145}] 0 [expr {$xg+0.145}] 0.565

# keeper and precharge: VPWR-MPK-PRE-MPC-VPWR
nw::stack 0.57 1.485 {VPWR MPK PRE MPC VPWR} -ncont 2
foreach k [array names nw::term VPWR@*] {
    nw::to_rail [lindex $nw::term($k) 0] 1.7 VPWR
}
lassign [nw::T MPC.g] xc
nw::poly [list $xf 0.81 $xf 1.16 $xc 1.16 $xc 1.42]
nw::pcont [expr {$xf-0.06}] 1.16 v h
lassign [nw::T MPK.g] xk
nw::poly [list $xk 1.42 $xk 1.16 [expr {$xk-0.13}] 1.16]
nw::pcont [expr {$xk-0.13}] 1.16 v v

# PRE: met1 from the stack end to the precharge drain column, li1 up
set xpn [nw::tx_of MNA.d]
set xpp [nw::tx_of MPK.d]
# (at y=0.775, above the VGND mcon; the stack end's mcon sits high in its
# contact)
nw::mcon $xpn 0.66 h
nw::m1 [list $xpn 0.66 $xpn 0.775 $xpp 0.775]
nw::mcon $xpp 0.775
nw::li [list $xpp 0.775 $xpp 3.25]
nw::mcon $xpp 3.25 v

# --- upper row ---------------------------------------------------------------
set ybn 4.555
nw::stack 0.845 $ybn {VGND MNI X} -ncont 1
nw::stack 1.835 $ybn {X MNL1 YN} -ncont 1
nw::stack 2.265 2.955 {YN MPI VPWR} -ncont 2
# VGND on met1 straight up from the contact (no li1 at the rail, where the
# cells and taps across the rail bring theirs)
set xg2 [nw::tx_of MNI.s]
nw::mcon $xg2 4.75 v
nw::m1 [list $xg2 4.75 $xg2 [nw::r cell_h]]
nw::to_rail [nw::tx_of MPI.s] 3.28 VPWR

# gate contacts in the gap: MNI (jog left), MNL1 (jog left), MPI (jog right)
lassign [nw::T MNI.g] xi
set yp 4.20
set pi [expr {$xi-0.125}]
nw::poly [list $xi 4.45 $xi $yp $pi $yp]
nw::pcont $pi $yp v v
lassign [nw::T MNL1.g] xl
set pl [expr {$xl-0.125}]
set ypl 4.28
nw::poly [list $xl 4.45 $xl $ypl $pl $ypl]
nw::pcont $pl $ypl v v
lassign [nw::T MPI.g] xm
set pm [expr {$xm+0.125}]
# (if MPI grows to W=1.0 its contact moves up to keep 0.235 from it)
set ypm [expr {max($yp, [lindex [nw::T MPI.yd] 1]+0.32)}]
nw::poly [list $xm 3.70 $xm $ypm $pm $ypm]
nw::pcont $pm $ypm v v

# YN straight up
set xy [nw::tx_of MPI.d]
nw::li [list $xy 3.28 $xy 4.88]

# PRE on met1 to both gate contacts
nw::m1 [list $xpp 3.25 $xpp $yp]
nw::mcon $pi $yp
nw::m1 [list $pi $yp $pm $yp $pm $ypm]
nw::mcon $pm $ypm

# X: join the two X contacts, down between the gate contacts, over to the
# left and down to the keeper gate
set xx1 [nw::tx_of MNI.d]; set xx2 [nw::tx_of MNL1.s]
set xd [expr {($xx1+$xx2)/2.0}]
# one li1 block over both contacts' lower ends (no same-net notches)
set yx [expr {min([lindex [nw::T MNI.d] 1],[lindex [nw::T MNL1.s] 1])}]
set yx2 [expr {min([lindex [nw::T MNI.d] 2],[lindex [nw::T MNL1.s] 2])}]
nw::paint locali [expr {$xx1-0.085}] [lindex [nw::T MNI.d] 1] [expr {$xd+0.085}] $yx2
nw::paint locali [expr {$xd-0.085}] [lindex [nw::T MNL1.s] 1] [expr {$xx2+0.085}] $yx2
nw::li [list $xd $yx $xd 3.6 0.365 3.6 0.365 1.16 [expr {$xk-0.13}] 1.16]

# V_REF: met2 pin on track 4, via and mcon, li1 up to the MNL1 gate
set xr [nw::supply_pin V_REF 4 signal]
nw::via1 $xr 1.70
nw::mcon $xr 1.70 v
nw::li [list $xr 1.70 $xr $ypl $pl $ypl]

# --- pins --------------------------------------------------------------------
nw::pin A   input  2.905 1.075 3.075 1.615
nw::li [list [expr {$xa+0.06}] 1.16 2.99 1.16]
nw::pin B   input  2.33 1.445 2.615 1.955
nw::pin CLK input  1.525 1.075 2.155 1.275
nw::pin X   output 0.145 1.445 0.45 2.215
nw::cell_end
