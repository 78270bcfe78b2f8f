# ssdv_or2_1 layout: proposed small-swing domino OR2 with the PMOS bodies on
# VPB (devices and sizes: build/sch/ssdv_or2_1.spice, made from
# schematics/ssd_or2_1.spice).  Sibling of ssdv_and2_1, one site wider.
# Lower row as in ssdv_and2_1: precharge MPC and keeper MPK on the left
# (XC-MPK-PRE-MPC-XC, the two XC sources joined on met1 at y=1.695),
# pull-down strip VGND-MNF-N1-MNA-PRE-MNB-N1 on the right.  The two N1
# contacts are joined by an li1 bar just above the strip (y=1.00, over the
# MNA/MNB gates); PRE leaves on met1 (y=0.775) under it, as in ssdv_and2_1,
# and goes up on li1 at x=1.145 to the MPI/MNI gate contact under the rail.
# Gate contacts: CLK low beside the bar's end, A and B side by side above
# the bar (y=1.53), jogged outwards.
# Upper row exactly as ssdv_and2_1, but the V_REF contact of the clamp gates'
# poly bar sits at x=3.30.  V_REF: met2 pin on track 7, via and mcon at
# y=1.71, li1 up to y=2.19, left to x=3.30 and up across the VPWR rail.
nw::cell_begin ssdv_or2_1 8 full

# --- lower row ---------------------------------------------------------------
nw::stack 1.635 0.235 {VGND MNF N1 MNA PRE MNB N1} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
# N1: the two contacts joined over the top of the strip
set n1 {}
foreach k [lsort [array names nw::term N1@*]] { lappend n1 [lindex $nw::term($k) 0] }
lassign $n1 xn1 xn2
set yn 1.00
nw::li [list $xn1 0.70 $xn1 $yn $xn2 $yn $xn2 0.70]
# A and B above the bar, jogged outwards (A 0.03 left, so its pad keeps
# 0.21 from the corner of the CLK bar; B 0.135 right)
set ypa 1.53
nw::poly [list $xa 0.81 $xa $ypa]
nw::pcont [expr {$xa-0.03}] $ypa v h
set pb [expr {$xb+0.135}]
nw::poly [list $xb 0.81 $xb $ypa $pb $ypa]
nw::pcont $pb $ypa v h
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
# CLK contact 0.13 left of the MNF gate: its li1 keeps li spacing from N1
set pf [expr {$xf-0.13}]
nw::poly [list $xf 0.81 $xf 1.16 $xc 1.16 $xc 1.42]
nw::pcont $pf 1.16 v v
lassign [nw::T MPK.g] xk
set pk [expr {$xk-0.13}]
nw::poly [list $xk 1.42 $xk 1.16 $pk 1.16]
nw::pcont $pk 1.16 v v

# PRE: met1 from the strip's PRE contact to the precharge drain column, li1 up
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
# V_REF: one poly bar under the three gates, contact at x=3.30
lassign [nw::T MNL1B.g] xb1; lassign [nw::T MNL1A.g] xa1; lassign [nw::T MNL2.g] xl2
set xxc [nw::tx_of MNL2.s]
set pv 3.30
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

# V_REF: met2 pin on track 7, via and mcon at y=1.71, li1 up (kept 0.255
# below the rail while within 0.17 of the side), over and up to the bar
set xr [nw::supply_pin V_REF 7 signal]
nw::via1 $xr 1.71
nw::mcon $xr 1.71 v
nw::li [list $xr 1.71 $xr 2.19 $pv 2.19 $pv $ypv]

# --- pins --------------------------------------------------------------------
nw::pin A   input  [expr {$xa-0.225}] 1.445 2.615 1.615
nw::pin B   input  [expr {$pb-0.165}] 1.445 [expr {$pb+0.165}] 1.615
nw::pin CLK input  1.525 1.075 [expr {$pf+0.085}] 1.275
nw::pin X   output 0.145 1.445 0.45 2.215
nw::cell_end
