# ssdv_and2_1 layout: proposed small-swing domino AND2 with the PMOS bodies on
# VPB (devices and sizes: build/sch/ssdv_and2_1.spice, made from
# schematics/ssd_and2_1.spice).
# Lower row (as rjb_and2_1 had it): precharge MPC and keeper MPK on the left
# (XC-MPK-PRE-MPC-XC, the two XC sources joined on met1 at y=1.695),
# pull-down stack VGND-MNF-MNB-MNA-PRE on the right.  PRE runs on met1 along
# the stack (y=0.775) and up on li1 at x=1.145 to a short li1 run under the
# VPWR rail (y=2.635) that ends in the MPI/MNI gate contact below MPI.
# Both VGND contacts reach their rails through nw::to_rail (mcon + met1).
# Upper row, left to right: the output inverter MPI (X-MPI-YC, W 1.0) over
# MNI (X-MNI-VGND) with linked gates; X runs straight down at x=0.29 to the
# keeper gate and the X pin.  Then the clamps
# VPWR-MNL1B-YC-MNL1A-VPWR-MNL2-XC in one strip: both VPWR contacts go down to
# the rail on met1; YC goes down at x=1.71 and left at y=3.59 to the MPI
# source; XC goes straight down at x=2.57, across the rail, and left at
# y=2.30 to the precharge's right source.  The three V_REF gates share a poly
# bar at y=4.20 with its contact right of XC (x=2.90); V_REF comes from the
# met2 pin (track 6) at y=1.71 and goes up on li1 at x=2.90.
nw::cell_begin ssdv_and2_1 7 full

# --- lower row ---------------------------------------------------------------
# pull-down stack; A low (jog right), B high, CLK low (jog left) with poly to MPC
nw::stack 1.635 0.235 {VGND MNF ~N2 MNB ~N1 MNA PRE} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa 1.16 [expr {$xa+0.06}] 1.16]
nw::pcont [expr {$xa+0.06}] 1.16 v h
nw::poly [list $xb 0.81 $xb 1.70]
nw::pcont [expr {$xb+0.06}] 1.70 v v
set xg [nw::tx_of MNF.s]
nw::to_rail $xg 0.42 VGND

# keeper and precharge: XC-MPK-PRE-MPC-XC
nw::stack 0.57 1.485 {XC MPK PRE MPC XC} -ncont 2
set xcs {}
foreach k [lsort [array names nw::term XC@*]] { lappend xcs [lindex $nw::term($k) 0] }
lassign $xcs xc1 xc2
set ycm 1.695
nw::mcon $xc1 $ycm v
nw::m1 [list $xc1 $ycm $xc2 $ycm]
nw::mcon $xc2 $ycm v
lassign [nw::T MPC.g] xc
nw::poly [list $xf 0.81 $xf 1.16 $xc 1.16 $xc 1.42]
nw::pcont [expr {$xf-0.06}] 1.16 v h
lassign [nw::T MPK.g] xk
set pk [expr {$xk-0.13}]
nw::poly [list $xk 1.42 $xk 1.16 $pk 1.16]
nw::pcont $pk 1.16 v v

# PRE: met1 from the stack end to the precharge drain column, li1 up
set xpn [nw::tx_of MNA.d]
set xpp [nw::tx_of MPK.d]
# (at y=0.775, above the VGND mcon; the stack end's mcon sits high in its
# contact)
nw::mcon $xpn 0.66 h
nw::m1 [list $xpn 0.66 $xpn 0.775 $xpp 0.775]
nw::mcon $xpp 0.775

# --- upper row ---------------------------------------------------------------
set ybn 4.555
# output inverter, gates linked; its PRE contact sits below MPI, under the rail
nw::stack 0.135 2.955 {X MPI YC} -ncont 2
nw::stack 0.135 $ybn {X MNI VGND} -ncont 1
nw::gate_link MPI MNI
lassign [nw::T MNI.s] xg2 g1 g2
nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND
lassign [nw::T MPI.g] xi
set pp [expr {$xi+0.125}]
set ypg 2.635
nw::poly [list $xi 2.85 $xi $ypg $pp $ypg]
nw::pcont $pp $ypg v v

# PRE: li1 up from the met1 lane, under the rail over to the MPI/MNI contact
nw::li [list $xpp 0.775 $xpp $ypg $pp $ypg]

# clamps: VPWR-MNL1B-YC-MNL1A-VPWR-MNL2-XC
nw::stack 1.125 $ybn {VPWR MNL1B YC MNL1A VPWR MNL2 XC} -ncont 1
set ycl [expr {([lindex [nw::T MNL2.s] 1]+[lindex [nw::T MNL2.s] 2])/2.0}]
foreach k [lsort [array names nw::term VPWR@*]] {
    set x [lindex $nw::term($k) 0]
    nw::mcon $x $ycl v
    nw::m1 [list $x $ycl $x [nw::r vpwr_y]]
}
# V_REF: one poly bar under the three gates, contact right of XC
lassign [nw::T MNL1B.g] xb1; lassign [nw::T MNL1A.g] xa1; lassign [nw::T MNL2.g] xl2
set xxc [nw::tx_of MNL2.s]
set pv [expr {$xxc+0.34}]
set ypv 4.20
nw::poly [list $xb1 4.45 $xb1 $ypv $pv $ypv]
nw::poly [list $xa1 4.45 $xa1 $ypv]
nw::poly [list $xl2 4.45 $xl2 $ypv]
nw::pcont $pv $ypv v v

# X straight down: MNI and MPI drains, keeper gate
set xx [nw::tx_of MNI.d]
nw::li [list $xx 4.8 $xx 1.16 $pk 1.16]

# YC: clamp sources down to y=3.59, over to the MPI source
set xy1 [nw::tx_of MPI.s]; set xy2 [nw::tx_of MNL1A.s]
nw::li [list $xy2 $ycl $xy2 3.59 $xy1 3.59]

# XC: straight down across the rail, over to the precharge's right source
nw::li [list $xxc $ycl $xxc 2.30 $xc2 2.30 $xc2 $ycm]

# V_REF: met2 pin on track 6, via and mcon at y=1.71, li1 up to the bar's
# contact (jogging in from the cell side below the rail)
set xr [nw::supply_pin V_REF 6 signal]
nw::via1 $xr 1.71
nw::mcon $xr 1.71 v
nw::li [list $xr 1.71 $xr 2.0 $pv 2.0 $pv $ypv]

# --- pins --------------------------------------------------------------------
nw::pin A   input  2.905 1.075 3.075 1.455
nw::li [list [expr {$xa+0.06}] 1.16 2.99 1.16]
nw::pin B   input  2.33 1.445 2.615 1.955
nw::pin CLK input  1.525 1.075 2.155 1.275
nw::pin X   output 0.145 1.445 0.45 2.215
nw::cell_end
