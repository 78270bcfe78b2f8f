# ssd_and2_1 layout: small-swing domino AND2 with PMOS bodies tied to their
# sources (devices and sizes: schematics/ssd_and2_1.spice).  Two n-well
# islands (body nodes XC and YC), both low in the lower row, side by side
# (one low and one high does not fit: an island is at least nwell.1 = 0.84
# high, and 0.84 + 1.01 leaves no 0.84 VPWR strip); the VPWR well runs as a
# strip through the upper part of the cell (y 2.415..4.135).
# Lower row, left to right: clamp MNL2, island XC (tap, XC-MPC-PRE-MPK-XC),
#   island YC (X-MPI-YC, tap), clamp MNL1.  V_REF joins both clamp gates on
#   met2 (y 1.7).
# Upper row: pull-down stack VGND-MNF-MNB-MNA-PRE, then MNI.
# li1 columns through the VPWR strip: CLK x 2.225, PRE 2.64 (-> 3.405),
# X 4.21.  met1 bridges: XC over the PRE contact (y 0.525), PRE from the MPI
# gate over the X link (y 1.9).
nw::cell_begin ssd_and2_1 17 island

# ---- lower row --------------------------------------------------------------
# clamp MNL2: VPWR up to the rail on met1, gate V_REF on top
nw::stack 0.145 0.235 {VPWR MNL2 XC}
set xv [nw::tx_of MNL2.d]
nw::mcon $xv 0.64 v
nw::m1 [list $xv 0.64 $xv 2.72]
set pr2 [nw::gate MNL2 t 0.02]

# island XC: tap + XC-MPC-PRE-MPK-XC, gate pads on top jogged outwards
lassign [nw::island 1.46 0.135 3.395 0.975 left 0.41] xt t1 t2 xb
nw::stack $xb 0.345 {XC MPC PRE MPK XC} -endext {0.015 0}
# the island is 0.84 high (nwell.1) but W is 0.42: trim the tap to the
# p-diffusion's height (nsd.5a: tap beside a butted junction)
lassign [nw::T MPC.yd] pyb pyt
set e [nw::r nwell_encl_tap]
nw::erase_box nsubdiff [expr {1.46+$e}] [expr {0.135+$e}] $xb $pyb
nw::erase_box nsubdiff [expr {1.46+$e}] $pyt $xb [expr {0.975-$e}]
set xcl [nw::tx_of XC@2.210]
set xcr [nw::tx_of XC@3.070]
set xpre [nw::tx_of MPC.d]
nw::li [list [nw::tx_of MNL2.s] 0.525 $xcl 0.525]
nw::mcon $xcl 0.525
nw::m1 [list $xcl 0.525 $xcr 0.525]
nw::mcon $xcr 0.525
set xck 2.225
set xxp 3.055
set pc [nw::gate MPC t 0 [expr {$xck - [lindex [nw::T MPC.g] 0]}]]
set pk [nw::gate MPK t 0 [expr {$xxp - [lindex [nw::T MPK.g] 0]}]]

# island YC: X-MPI-YC + tap on the right
lassign [nw::island 4.85 0.135 6.36 1.145 right 0.41] xt2 s1 s2 xs
nw::stack [expr {$xs-0.735}] 0.315 {X MPI YC} -endext {0 0.015}
set xmx [nw::tx_of MPI.d]
set pp [nw::gate MPI t 0 0.2]

# clamp MNL1: YC to the island, VPWR up on met1
nw::stack 6.7 0.235 {YC MNL1 VPWR}
nw::li [list [nw::tx_of MPI.s] 0.64 [nw::tx_of MNL1.s] 0.64]
set xv1 [nw::tx_of MNL1.d]
nw::mcon $xv1 0.64 v
nw::m1 [list $xv1 0.64 $xv1 2.72]
set pr1 [nw::gate MNL1 t 0.02]

# V_REF: met2 pin on track 1, met2 across to track 14, down to both gates
set xr [nw::supply_pin V_REF 1 signal]
set xr2 [nw::tx 14]
nw::m2 [list $xr 1.7 $xr2 1.7]
foreach {x g} [list $xr $pr2 $xr2 $pr1] {
    nw::via1 $x 1.7
    nw::mcon $x 1.7 v
    nw::li [list $x 1.7 [lindex $g 0] 1.7 [lindex $g 0] [lindex $g 1]]
}

# X: MPK pad -> y 1.53 -> MPI drain; column up at xxc
set xxc 4.21
nw::li [list $xxp [lindex $pk 1] $xxp 1.53 $xmx 1.53 $xmx 0.8]
# PRE: MPI pad -> met1 (y 1.9) -> PRE column of island XC
nw::li [list [lindex $pp 0] [lindex $pp 1] [lindex $pp 0] 1.9]
nw::mcon [lindex $pp 0] 1.9
nw::m1 [list [lindex $pp 0] 1.9 $xpre 1.9]
nw::mcon $xpre 1.9

# ---- upper row --------------------------------------------------------------
# pull-down stack; pads below: CLK low jog left, B far, A low jog right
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

# MNI: VGND-MNI-X, gate pad jogged left
nw::stack 3.635 4.555 {VGND MNI X}
nw::to_rail [nw::tx_of MNI.s] 4.9 VGND
set pi [nw::gate MNI b 0.02 -0.2]

# CLK column: MPC pad -> MNF pad
nw::li [list $xck [lindex $pc 1] $xck 4.18]
# PRE column: island PRE contact -> y 3.2 -> x 3.405 -> stack PRE contact
set xpc 3.405
set xsp [nw::tx_of MNA.d]
nw::li [list $xpre 0.6 $xpre 3.2 $xpc 3.2 $xpc 4.9]
nw::paint locali [expr {$xsp-0.085}] 4.515 [expr {$xpc+0.085}] 5.0
nw::li [list $xpc [lindex $pi 1] [lindex $pi 0] [lindex $pi 1]]
# X column: X link -> MNI drain
nw::li [list $xxc 1.53 $xxc 4.8]

# ---- pins -------------------------------------------------------------------
nw::pin A   input  2.905 4.015 [expr {$xa+0.06+0.085}] 4.345
nw::pin B   input  [expr {$xbb-0.085}] 3.485 3.075 3.825
nw::pin CLK input  1.985 3.485 [expr {$xck+0.085}] 4.095
nw::pin X   output [expr {$xxc-0.085}] 3.485 4.455 3.995
nw::cell_end
