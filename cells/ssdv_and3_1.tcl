# ssdv_and3_1 layout: proposed small-swing domino AND3 with the PMOS bodies on
# VPB (devices and sizes: build/sch/ssdv_and3_1.spice, made from
# schematics/ssd_and3_1.spice).  Sibling of ssdv_and2_1, one site wider.
# Lower row as in ssdv_and2_1: precharge MPC and keeper MPK on the left
# (XC-MPK-PRE-MPC-XC, the two XC sources joined on met1 at y=1.695),
# pull-down stack VGND-MNF-MNC-MNB-MNA-PRE on the right.  Four gates cannot
# all be contacted at the 0.36 gate pitch, so N2 and N1 are 0.28 gaps
# (uncontacted): CLK low (jog left),
# C high, B low, A high.  PRE runs on met1 along the stack (y=0.775) and up on
# li1 at x=1.145 to a short li1 run under the VPWR rail (y=2.635) that ends
# in the MPI/MNI gate contact below MPI.
# Upper row exactly as ssdv_and2_1 (MPI/MNI; clamps VPWR-MNL1B-YC-MNL1A-VPWR-
# MNL2-XC), but the V_REF contact of the clamp gates' poly bar sits at x=2.99.
# V_REF: met2 pin on track 6, via at y=1.71, met1 up to an mcon at y=2.19
# (above the A pin), li1 straight up across the VPWR rail to the bar contact.
nw::cell_begin ssdv_and3_1 8 full

# --- lower row ---------------------------------------------------------------
# N2 and N1 are 0.28 uncontacted gaps (room for the gate contacts)
nw::stack 1.595 0.235 {VGND MNF ~N3 MNC ~N2/0.28 MNB ~N1/0.28 MNA PRE} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb
lassign [nw::T MNC.g] xcc; lassign [nw::T MNF.g] xf
# C high (jog right), B low, A high
nw::poly [list $xcc 0.81 $xcc 1.70]
nw::pcont [expr {$xcc+0.06}] 1.70 v v
nw::poly [list $xb 0.81 $xb 1.16]
nw::pcont $xb 1.16 v v
nw::poly [list $xa 0.81 $xa 1.70]
nw::pcont $xa 1.70 v v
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
nw::mcon $xpn 0.66 h
nw::m1 [list $xpn 0.66 $xpn 0.775 $xpp 0.775]
nw::mcon $xpp 0.775

# --- upper row ---------------------------------------------------------------
set ybn 4.555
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
# V_REF: one poly bar under the three gates, contact at x=2.99
lassign [nw::T MNL1B.g] xb1; lassign [nw::T MNL1A.g] xa1; lassign [nw::T MNL2.g] xl2
set xxc [nw::tx_of MNL2.s]
set pv 2.99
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

# V_REF: met2 pin on track 6, via at y=1.71, met1 up to an mcon at y=2.19,
# li1 straight up to the bar's contact
set xr [nw::supply_pin V_REF 6 signal]
nw::via1 $xr 1.71
nw::m1 [list $xr 1.71 $xr 2.19]
nw::mcon $xr 2.19 v
nw::li [list $xr 2.19 $xr $ypv]

# --- pins --------------------------------------------------------------------
nw::pin A   input  [expr {$xa-0.085}] 1.445 3.535 1.865
nw::pin B   input  2.445 1.075 [expr {$xb+0.085}] 1.325
nw::pin C   input  [expr {$xcc-0.025}] 1.535 2.615 1.955
nw::pin CLK input  1.525 1.075 2.155 1.275
nw::pin X   output 0.145 1.445 0.45 2.215
nw::cell_end
