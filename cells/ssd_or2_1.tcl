# ssd_or2_1 layout: small-swing domino OR2 with PMOS bodies tied to their
# sources (devices and sizes: schematics/ssd_or2_1.spice).  Sibling of
# ssd_and2_1 and drawn on its island plan: two n-well islands (XC, YC) side
# by side low in the lower row, the VPWR well strip through y 3.265..4.135,
# 17 sites (the islands set the width, as in ssd_and2_1).
# Lower row, left to right: clamp MNL2, island XC (tap, XC-MPC-PRE-MPK-XC),
#   island YC (X-MPI-YC, tap) -- as ssd_and2_1, but the MPC (CLK) pad jogs
#   left to x 1.61 (hd track 3), clear of the island's tap column (as
#   ssd_and3_1).
# Upper row: pull-down stack VGND-MNF-N1-MNB-PRE-MNA-N1 (A and B in
#   parallel, PRE contact in the middle; it ends at x 3.365 as
#   ssd_and2_1's), MNI, output clamp VPWR-MNL1A-YC-MNL1B-VPWR as in
#   ssd_and2_1.  The two N1 contacts are joined on met1 at y 4.85 (over the
#   PRE contact).
# Gate pads: CLK low on the CLK column (x 1.61), B high (y 3.6) jogged left,
#   A low jogged right, so the PRE contact runs straight down on li1 between
#   them.
# li1 columns through the VPWR well: CLK x 1.61, PRE 2.64 (-> 2.79 up to
# the stack and -> 3.795 up to the MNI gate, both along y 3.0), X 4.21,
# YC 5.975.  met1 bridge: PRE from the MPI gate to the PRE column (y 2.215).
# V_REF on met2 as in ssd_and2_1.
nw::cell_begin ssd_or2_1 17 island

# ---- lower row --------------------------------------------------------------
# clamp MNL2: VPWR up to the rail on met1, gate V_REF on top
nw::stack 0.145 0.235 {VPWR MNL2 XC}
set xv [nw::tx_of MNL2.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr2 [nw::gate MNL2 t 0.02]

# island XC (0.84 high, 0.635 above the edge): tap as high as the 0.42
# p-diffusion it butts; gate pads on top jogged outwards (CLK left, X right)
set yp 0.815
set xpw [expr {$yp + [nw::devp MPC w]}]
lassign [nw::island 1.46 0.635 3.395 1.475 left 0.41 [list $yp $xpw]] xt t1 t2 xb
nw::stack $xb $yp {XC MPC PRE MPK XC} -endext {0.015 0}
set xcl [nw::tx_of MPC.s]
set xcr [nw::tx_of MPK.s]
set xpre [nw::tx_of MPC.d]
# XC: clamp source, tap and both island sources on li1 at y 0.5
set yx 0.5
nw::li [list [nw::tx_of MNL2.s] $yx $xcr $yx]
foreach x [list $xt $xcl $xcr] { nw::li [list $x $yx $x 0.95] }
# CLK: MPC pad far left on track x 1.61
set xck 1.61
set xxp 3.055
set pc [nw::gate MPC t 0 [expr {$xck - [lindex [nw::T MPC.g] 0]}]]
set pk [nw::gate MPK t 0 [expr {$xxp - [lindex [nw::T MPK.g] 0]}]]

# island YC: X-MPI-YC + tap on the right, as high as MPI (W 1.0)
set yi 0.815
set yit [expr {$yi + [nw::devp MPI w]}]
lassign [nw::island 4.85 0.635 6.36 [expr {$yit+0.18}] right 0.41] xt2 s1 s2 xs
nw::stack [expr {$xs-0.735}] $yi {X MPI YC} -endext {0 0.015}
set xmx [nw::tx_of MPI.d]
set xys [nw::tx_of MPI.s]
nw::paint locali [expr {$xys-0.085}] $s1 [expr {$xt2+0.085}] $s2
set pp [nw::gate MPI t]

# X: MPK pad -> y of the pad -> MPI drain; column up at xxc
set xxc 4.21
set yxl [lindex $pk 1]
nw::li [list $xxp $yxl $xmx $yxl]
# PRE: MPI pad -> met1 (pad height) -> PRE column of island XC
set ypp [lindex $pp 1]
nw::mcon [lindex $pp 0] $ypp
nw::m1 [list [lindex $pp 0] $ypp $xpre $ypp]
nw::mcon $xpre $ypp

# ---- upper row --------------------------------------------------------------
# pull-down stack: VGND-MNF-N1-MNB-PRE-MNA-N1, right end at x 3.365 as in
# ssd_and2_1.  Pads below: CLK low on the CLK column, B high jogged left,
# A low jogged right (PRE's li1 comes straight down between them).
set x0 1.785
nw::stack $x0 4.555 {VGND MNF N1 MNB PRE MNA N1}
lassign [nw::T MNB.g] xbb; lassign [nw::T MNA.g] xa
set pf [nw::gate MNF b 0 [expr {$xck - [lindex [nw::T MNF.g] 0]}]]
set yhi 3.6
set xbp [expr {$xbb-0.13}]
set xap [expr {$xa+0.13}]
nw::poly [list $xbb 4.63 $xbb $yhi $xbp $yhi]
nw::pcont $xbp $yhi v v
nw::poly [list $xa 4.63 $xa 4.18 $xap 4.18]
nw::pcont $xap 4.18 v v
nw::to_rail [nw::tx_of MNF.s] 4.9 VGND
# N1: both contacts joined on met1 over the PRE contact
set xn1 [nw::tx_of MNF.d]
set xn2 [nw::tx_of MNA.s]
nw::mcon $xn1 4.85
nw::mcon $xn2 4.85
nw::m1 [list $xn1 4.85 $xn2 4.85]

# MNI: VGND-MNI-X, gate pad jogged left
nw::stack 3.635 4.555 {VGND MNI X}
nw::to_rail [nw::tx_of MNI.s] 4.9 VGND
set pi [nw::gate MNI b 0.02 -0.2]

# output clamp, two fingers: VPWR-MNL1A-YC-MNL1B-VPWR, YC over the YC tap
set xm [expr {$xt2 - 0.575}]
nw::stack $xm 4.555 {VPWR MNL1A YC MNL1B VPWR}
set xva [nw::tx_of MNL1A.d]
set xvb [nw::tx_of MNL1B.d]
set xyc [nw::tx_of MNL1A.s]
# YC column: island tap -> clamp middle contact
nw::li [list $xt2 $s2 $xt2 4.8]
# gates: one pad jogged right of MNL1B, MNL1A joined by a poly bar below
set pr1 [nw::gate MNL1B b 0 0.2]
lassign [nw::T MNL1A.g] - gyb gyt gl gr
nw::paint poly $gl [expr {[lindex $pr1 1]+0.015}] $gr $gyb
nw::paint poly $gl [expr {[lindex $pr1 1]+0.015}] [lindex [nw::T MNL1B.g] 4] [expr {[lindex $pr1 1]+0.165}]
# VPWR: both outer contacts on met1 at y 4.88, strap down to the rail
nw::mcon $xva 4.88 v
nw::mcon $xvb 4.88 v
nw::m1 [list $xva 4.88 $xvb 4.88]
nw::m1 [list $xva 4.88 $xva 2.72]

# V_REF: met2 pin on track 1, met2 at y 1.7 across and up to the clamp pad
set xr [nw::supply_pin V_REF 1 signal]
set xr2 [lindex $pr1 0]
nw::m2 [list $xr 1.7 $xr2 1.7 $xr2 [lindex $pr1 1]]
nw::via1 $xr 1.7
nw::mcon $xr 1.7 v
nw::li [list $xr 1.7 [lindex $pr2 0] 1.7 [lindex $pr2 0] [lindex $pr2 1]]
nw::via1 $xr2 [lindex $pr1 1]
nw::mcon $xr2 [lindex $pr1 1] v

# CLK column: MPC pad -> MNF pad
nw::li [list $xck [lindex $pc 1] $xck [lindex $pf 1]]
# PRE: island PRE contact -> y 3.0 -> stack PRE contact (x 2.79, straight
# down between the B and A pads) and -> x 3.795 up to the MNI gate pad
set xsp [nw::tx_of MNB.d]
set ypr 3.0
nw::li [list $xpre 0.95 $xpre $ypr [lindex $pi 0] $ypr [lindex $pi 0] [lindex $pi 1]]
nw::li [list $xsp $ypr $xsp 4.9]
# X column: X link -> MNI drain
nw::li [list $xxc $yxl $xxc 4.8]

# ---- pins -------------------------------------------------------------------
nw::pin A   input  [expr {$xap-0.085}] 4.015 3.535 4.345
nw::pin B   input  1.985 [expr {$yhi-0.165}] [expr {$xbp+0.085}] [expr {$yhi+0.165}]
nw::pin CLK input  [expr {$xck-0.085}] 3.485 [expr {$xck+0.085}] 3.995
nw::pin X   output [expr {$xxc-0.085}] 3.485 4.455 3.995
nw::cell_end
