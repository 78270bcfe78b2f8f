# ssd_and2_2 layout: small-swing domino AND2, drive 2, PMOS bodies tied to
# their sources (devices and sizes: schematics/ssd_and2_2.spice).  The front
# end (clamp MNL2, island XC, pull-down stack) is ssd_and2_1's as it is; the
# output stage is doubled.
# Two n-well islands (XC, YC) side by side low in the lower row, as in
# ssd_and2_1; the YC island now holds YC-MPIA-X-MPIB-YC with the tap butting
# the right YC source.  Width: 1.46 + 1.935 (XC) + 1.455 + 1.935 (YC)
# + 1.495 = 8.28 -> 18 sites.
# Lower row, left to right: clamp MNL2, island XC (tap, XC-MPC-PRE-MPK-XC),
#   island YC (YC-MPIA-X-MPIB-YC, tap); the two YC sources join on li1 under
#   the island (y 0.5), the PRE gates on a poly bar above it.
# Upper row: pull-down stack VGND-MNF-MNB-MNA-PRE, MNIA/MNIB
#   (VGND-MNIA-X-MNIB-VGND, X in the middle on the X column), output clamp
#   VPWR-MNL1A-YC-MNL1B-VPWR-MNL1C-YC-MNL1D-VPWR (first YC straight above the
#   YC tap, second joined on li1 at y 3.7).
# li1 columns through the VPWR well: CLK x 2.225, PRE 2.64 (-> 3.405),
# X 4.21, YC 6.4.  X from the MPI drains: up at x 5.605 to y 2.07, left to the
# X column.  met1 bridge: PRE from the MPI gate bar to the PRE column
# (y 2.215).  V_REF on met2: pin on track 1, y 1.7 across, up at x 6.83 to
# the clamp gate bar.
nw::cell_begin ssd_and2_2 18 island

# ---- lower row --------------------------------------------------------------
# clamp MNL2: VPWR up to the rail on met1, gate V_REF on top
nw::stack 0.145 0.235 {VPWR MNL2 XC}
set xv [nw::tx_of MNL2.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr2 [nw::gate MNL2 t 0.02]

# island XC (as ssd_and2_1)
set yp 0.815
set xpw [expr {$yp + [nw::devp MPC w]}]
lassign [nw::island 1.46 0.635 3.395 1.475 left 0.41 [list $yp $xpw]] xt t1 t2 xb
nw::stack $xb $yp {XC MPC PRE MPK XC} -endext {0.015 0}
set xcl [nw::tx_of MPC.s]
set xcr [nw::tx_of MPK.s]
set xpre [nw::tx_of MPC.d]
set yx 0.5
nw::li [list [nw::tx_of MNL2.s] $yx $xcr $yx]
foreach x [list $xt $xcl $xcr] { nw::li [list $x $yx $x 0.95] }
set xck 2.225
set xxp 3.055
set pc [nw::gate MPC t 0 [expr {$xck - [lindex [nw::T MPC.g] 0]}]]
set pk [nw::gate MPK t 0 [expr {$xxp - [lindex [nw::T MPK.g] 0]}]]

# island YC: YC-MPIA-X-MPIB-YC + tap on the right, as high as the MPIs
set yi 0.815
set yit [expr {$yi + [nw::devp MPIA w]}]
lassign [nw::island 4.85 0.635 6.785 [expr {$yit+0.18}] right 0.41] xt2 s1 s2 xs
set x0i [expr {$xs - 1.165}]
nw::stack $x0i $yi {YC MPIA X MPIB YC} -endext {0 0.015}
set xyl [nw::tx_of MPIA.s]
set xmx [nw::tx_of MPIA.d]
set xys [nw::tx_of MPIB.s]
nw::paint locali [expr {$xys-0.085}] $s1 [expr {$xt2+0.085}] $s2
# YC: left source to the tap under the island
nw::li [list $xyl 1.0 $xyl $yx $xt2 $yx $xt2 1.0]
# PRE gates: pad over MPIB jogged right, bar over both gates
set pp [nw::gate MPIB t 0 0.14]
set ypp [lindex $pp 1]
lassign [nw::T MPIA.g] - - gat gal gar
nw::paint poly $gal $gat $gar $ypp
nw::paint poly $gal [expr {$ypp-0.165}] [lindex [nw::T MPIB.g] 4] [expr {$ypp+0.165}]

# X: MPK pad -> X column; MPI drains up to y 2.07 and over to the X column
set xxc 4.21
set yxl [lindex $pk 1]
nw::li [list $xxp $yxl $xxc $yxl]
nw::li [list $xmx 1.5 $xmx 2.07 $xxc 2.07]
# PRE: MPI pad -> met1 (pad height) -> PRE column of island XC
nw::mcon [lindex $pp 0] $ypp
nw::m1 [list [lindex $pp 0] $ypp $xpre $ypp]
nw::mcon $xpre $ypp

# ---- upper row --------------------------------------------------------------
# pull-down stack (as ssd_and2_1)
set x0 1.925
nw::stack $x0 4.555 {VGND MNF ~N2 MNB ~N1 MNA PRE}
lassign [nw::T MNF.g] xf; lassign [nw::T MNB.g] xbb; lassign [nw::T MNA.g] xa
nw::poly [list $xf 4.63 $xf 4.18 [expr {$xf-0.06}] 4.18]
nw::pcont [expr {$xf-0.06}] 4.18 v h
nw::poly [list $xbb 4.63 $xbb 3.66]
nw::pcont $xbb 3.66 v v
nw::poly [list $xa 4.63 $xa 4.18 [expr {$xa+0.06}] 4.18]
nw::pcont [expr {$xa+0.06}] 4.18 v v
nw::to_rail [nw::tx_of MNF.s] 4.9 VGND

# MNIA/MNIB: VGND-MNIA-X-MNIB-VGND, X on the X column; gates joined by a
# poly bar below, pad jogged left of MNIA
nw::stack 3.635 4.555 {VGND MNIA X MNIB VGND}
nw::to_rail [nw::tx_of MNIA.s] 4.9 VGND
nw::to_rail [nw::tx_of MNIB.s] 4.9 VGND
set pi [nw::gate MNIA b 0.02 -0.2]
lassign [nw::T MNIB.g] - gib - gbl gbr
nw::paint poly $gbl [expr {[lindex $pi 1]-0.165}] $gbr $gib
nw::paint poly [lindex [nw::T MNIA.g] 3] [expr {[lindex $pi 1]-0.165}] $gbr [expr {[lindex $pi 1]+0.165}]

# output clamp, four fingers, first YC over the YC tap
set xm [expr {$xt2 - 0.575}]
nw::stack $xm 4.555 {VPWR MNL1A YC MNL1B VPWR MNL1C YC MNL1D VPWR}
set xvs {}
foreach d {MNL1A MNL1B MNL1D} { lappend xvs [nw::tx_of $d.d] }
set xyc2 [nw::tx_of MNL1C.s]
# YC column: island tap -> first clamp YC contact; second YC at y 3.7
nw::li [list $xt2 $s2 $xt2 4.8]
nw::li [list $xt2 3.7 $xyc2 3.7 $xyc2 4.8]
# gates: pad below MNL1B jogged right (between the YC columns), a poly bar
# under all four gates
set pr1 [nw::gate MNL1B b 0 [expr {[lindex $xvs 1] - [lindex [nw::T MNL1B.g] 0]}]]
set ypr [lindex $pr1 1]
foreach d {MNL1A MNL1B MNL1C MNL1D} {
    lassign [nw::T $d.g] - gyb - gl gr
    nw::paint poly $gl $ypr $gr $gyb
}
nw::paint poly [lindex [nw::T MNL1A.g] 3] [expr {$ypr-0.165}] [lindex [nw::T MNL1D.g] 4] [expr {$ypr+0.165}]
# VPWR: the three outer contacts on met1 at y 4.88, strap down to the rail
foreach x $xvs { nw::mcon $x 4.88 v }
nw::m1 [list [lindex $xvs 0] 4.88 [lindex $xvs end] 4.88]
nw::m1 [list [lindex $xvs 0] 4.88 [lindex $xvs 0] 2.72]

# V_REF: met2 pin on track 1, met2 at y 1.7 across and up to the clamp pad
set xr [nw::supply_pin V_REF 1 signal]
set xr2 [lindex $pr1 0]
nw::m2 [list $xr 1.7 $xr2 1.7 $xr2 $ypr]
nw::via1 $xr 1.7
nw::mcon $xr 1.7 v
nw::li [list $xr 1.7 [lindex $pr2 0] 1.7 [lindex $pr2 0] [lindex $pr2 1]]
nw::via1 $xr2 $ypr
nw::mcon $xr2 $ypr v

# CLK column: MPC pad -> MNF pad
nw::li [list $xck [lindex $pc 1] $xck 4.18]
# PRE column: island PRE contact -> y 3.2 -> x 3.405 -> stack PRE contact
set xpc 3.405
set xsp [nw::tx_of MNA.d]
nw::li [list $xpre 0.95 $xpre 3.2 $xpc 3.2 $xpc 4.9]
nw::paint locali [expr {$xsp-0.085}] 4.515 [expr {$xpc+0.085}] 5.0
nw::li [list $xpc [lindex $pi 1] [lindex $pi 0] [lindex $pi 1]]
# X column: X link -> MNIA/MNIB drain
nw::li [list $xxc $yxl $xxc 4.8]

# ---- pins -------------------------------------------------------------------
nw::pin A   input  2.905 4.015 [expr {$xa+0.06+0.085}] 4.345
nw::pin B   input  [expr {$xbb-0.085}] 3.485 3.075 3.825
nw::pin CLK input  1.985 3.485 [expr {$xck+0.085}] 4.095
nw::pin X   output [expr {$xxc-0.085}] 3.485 4.455 3.995
nw::cell_end
