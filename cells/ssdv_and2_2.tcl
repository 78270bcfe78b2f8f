# ssdv_and2_2 layout: small-swing domino AND2, drive 2, PMOS bodies on VPB
# (devices and sizes: build/sch/ssdv_and2_2.spice, made from
# schematics/ssd_and2_2.spice).  ssdv_and2_1's upper-row output stage
# (MPI over MNI, clamps beside) would need 9 sites with two fingers each, so
# the rows are shared out differently (9 sites: 8 for the devices, the ninth
# for V_REF's li1 riser at the right edge, see below):
# Lower row: the output inverter at the left, MPIA/MPIB (YC-MPIA-X-MPIB-YC,
#   W 1.0, pFET band) over MNIA/MNIB (VGND-MNIA-X-MNIB-VGND) with linked
#   gates and a PRE poly bar at y 1.16 ending in a contact right of the
#   inverter; the pull-down stack PRE-MNA-MNB-MNF-VGND at the right, pads
#   A low (jog left), B high, CLK low (jog right).
# Upper row: the clamps VPWR-MNL1A-YC-MNL1B-VPWR-MNL1C-YC-MNL1D-VPWR-MNL2-XC
#   in one strip, V_REF on a poly bar below them; keeper and precharge
#   XC-MPK-PRE-MPC-XC in the upper pFET band under the strip's right part,
#   gate contacts below it at y 2.635 (under the VPWR rail).
# li1 through the VPWR well: YC x 0.28 (MPI left source -> y 3.7 -> clamp YC
# contacts), PRE x 2.0 (pull-down PRE contact -> MPK/MPC drain).  X: up the
# inverter's middle column to y 2.635, right to the MPK contact.  CLK: up at
# x 3.245 to y 2.635, left to the MPC contact.  met1: MPI sources joined at
# y 1.985; MPK/MPC sources at their contact height; clamp VPWR contacts at
# y 4.88, down to the rail at x 0.28.  V_REF: met2 pin on track 8 (the last),
# li1 up the right edge across the VPWR rail (met2 keeps out of the rail
# bands, template rule rail_band), met2 in the upper row at y 3.40 over to
# the clamp bar's contact.
nw::cell_begin ssdv_and2_2 9 full

# --- lower row ---------------------------------------------------------------
# output inverter
set xi0 0.135
nw::stack $xi0 0.235 {VGND MNIA X MNIB VGND} -ncont 1
nw::stack $xi0 1.485 {YC MPIA X MPIB YC} -ncont 2
nw::gate_link MPIA MNIA
nw::gate_link MPIB MNIB
set xx [nw::tx_of MPIA.d]
set xyl [nw::tx_of MPIA.s]
set xyr [nw::tx_of MPIB.s]
foreach d {MNIA MNIB} {
    lassign [nw::T $d.s] x g1 g2
    nw::to_rail $x [expr {($g1+$g2)/2.0}] VGND
}
# PRE bar between the bands, contact right of the inverter
set ypb 1.16
set xpb 1.45
lassign [nw::T MNIA.g] - - - gl
nw::paint poly $gl [expr {$ypb-0.075}] $xpb [expr {$ypb+0.075}]
nw::pcont $xpb $ypb v v
# YC: both MPI sources on met1
set ycm 1.985
nw::mcon $xyl $ycm v
nw::mcon $xyr $ycm v
nw::m1 [list $xyl $ycm $xyr $ycm]
# X: the middle column from MNI up through MPI to y 2.635
set yg 2.635
nw::li [list $xx 0.5 $xx $yg]

# pull-down stack: PRE-MNA-MNB-MNF-VGND
set x0 2.085
nw::stack $x0 0.235 {PRE MNA ~N1 MNB ~N2 MNF VGND} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa $ypb [expr {$xa-0.06}] $ypb]
nw::pcont [expr {$xa-0.06}] $ypb v v
set yb 1.87
nw::poly [list $xb 0.81 $xb $yb]
nw::pcont $xb $yb v v
nw::poly [list $xf 0.81 $xf $ypb [expr {$xf+0.06}] $ypb]
nw::pcont [expr {$xf+0.06}] $ypb v v
lassign [nw::T MNF.s] xg g1 g2
nw::to_rail $xg [expr {($g1+$g2)/2.0}] VGND

# --- upper row ---------------------------------------------------------------
# clamps
set ybn 4.555
nw::stack 0.135 $ybn {VPWR MNL1A YC MNL1B VPWR MNL1C YC MNL1D VPWR MNL2 XC} -ncont 1
set xvs {}
foreach d {MNL1A MNL1B MNL1D} { lappend xvs [nw::tx_of $d.d] }
set xy1 [nw::tx_of MNL1A.s]; set xy2 [nw::tx_of MNL1C.s]
set xxc [nw::tx_of MNL2.s]
lassign [nw::T MNL2.s] - c1 c2
set ycl [expr {($c1+$c2)/2.0}]
# V_REF: one poly bar under the five gates, contact below the middle VPWR
set xvr [expr {[nw::r m2_trk_x0] + 2*[nw::r m2_trk_px]}]
set pr [nw::gate MNL1B b 0 [expr {$xvr - [lindex [nw::T MNL1B.g] 0]}]]
set ypr [lindex $pr 1]
foreach d {MNL1A MNL1B MNL1C MNL1D MNL2} {
    lassign [nw::T $d.g] - gyb - gl gr
    nw::paint poly $gl $ypr $gr $gyb
}
nw::paint poly [lindex [nw::T MNL1A.g] 3] [expr {$ypr-0.165}] [lindex [nw::T MNL2.g] 4] [expr {$ypr+0.165}]
# VPWR: contacts on met1 at y 4.88, strap down to the rail at the left
foreach x $xvs { nw::mcon $x 4.88 v }
nw::m1 [list [lindex $xvs 0] 4.88 [lindex $xvs end] 4.88]
nw::m1 [list [lindex $xvs 0] 4.88 [lindex $xvs 0] 2.72]

# keeper and precharge: XC-MPK-PRE-MPC-XC, PRE over the PRE column
set xpre 2.0
nw::stack [expr {$xpre-0.575}] 2.955 {XC MPK PRE MPC XC} -ncont 1
set xcl [nw::tx_of MPK.s]; set xcr [nw::tx_of MPC.s]
lassign [nw::T MPK.s] - k1 k2
# (the strap high in the contacts, a met1 space above the VPWR rail)
set yk 3.225
nw::mcon $xcl $yk
nw::mcon $xcr $yk
nw::m1 [list $xcl $yk $xcr $yk]
set pk [nw::gate MPK b 0 -0.18]
set pc [nw::gate MPC b 0 0.13]

# --- wiring ------------------------------------------------------------------
# X: inverter column -> MPK contact
nw::li [list $xx $yg [lindex $pk 0] $yg]
# YC: left MPI source up to y 3.7, over to both clamp YC contacts
set yyc 3.7
nw::li [list $xyl 2.0 $xyl $yyc $xy2 $yyc]
nw::li [list $xy1 $yyc $xy1 $ycl]
nw::li [list $xy2 $yyc $xy2 $ycl]
# XC: clamp XC contact down to the right MPK/MPC source
nw::li [list $xxc $ycl $xxc $yk]
# PRE: inverter bar contact -> PRE column; pull-down PRE contact -> column
lassign [nw::T MNA.d] xpn n1 n2
nw::li [list $xpb $ypb $xpre $ypb]
nw::li [list $xpre [expr {($n1+$n2)/2.0}] $xpre $yk]
nw::paint locali [expr {$xpre-0.085}] $n1 [expr {$xpn+0.085}] $n2
# CLK: MNF pad up to y 2.635, over to the MPC contact
set xck [expr {$xf+0.06}]
nw::li [list $xck $ypb $xck $yg [lindex $pc 0] $yg]
# V_REF: met2 pin on the last track, li1 up the right edge across the VPWR
# rail (met2 stays out of the rail bands), via up to met2 at y 3.40 in the
# upper row, met2 over and up to the bar's contact
set xr [nw::supply_pin V_REF 8 signal]
set xrv [expr {$nw::width - 0.255}]
set yvr 1.71; set yup 3.40
nw::via1 $xr $yvr
nw::mcon $xrv $yvr v
nw::li [list $xrv $yvr $xrv $yup]
nw::mcon $xrv $yup v
nw::via1 $xrv $yup
set xp [lindex $pr 0]
nw::m2 [list $xrv $yup $xp $yup $xp $ypr]
nw::via1 $xp $ypr
nw::mcon $xp $ypr v

# --- pins --------------------------------------------------------------------
nw::pin A   input  [expr {$xa-0.06-0.085}] 1.075 2.615 1.305
nw::pin B   input  2.445 1.705 [expr {$xb+0.085}] 2.035
nw::pin CLK input  2.905 1.075 [expr {$xck+0.085}] 1.305
nw::pin X   output 0.6 0.95 0.82 1.37
nw::cell_end
