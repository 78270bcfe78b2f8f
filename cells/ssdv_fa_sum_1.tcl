# ssdv_fa_sum_1 layout: proposed small-swing domino full-adder sum half with
# the PMOS bodies on VPB (devices and sizes: build/sch/ssdv_fa_sum_1.spice,
# made from schematics/ssd_fa_sum_1.spice), full well plan.
#
# Width: 9 sites (4.14 um), set by the lower nFET band: the whole pull-down
# is one strip VGND-MNF-NF-MNC1-~N2-MNB1-~N1-MNA1-PRE-MNK-N3-MNA2-NF-MNB2-N3-
# MNC2-NF (3.73 um, all gates at the 0.43 pitch), plus the 0.075 poly-to-
# diffusion clearance of C1 from the precharge MPC on its left.
#
# Lower row:
#   nFET band: the strip above, from x 0.22.  Its gates nest around MNK:
#     A1/A2 are joined by a poly U (bar y 1.725, contact on its right end),
#     B1/B2 by a wider U (bar y 2.175, contact on B2 below it); C1 and C2
#     have a contact each and are joined on met1 (lane y 2.24).  MNK's
#     contact (CON) sits straight above it, inside the A U.
#     Joins on met1 along the strip: lane y 0.495 (PRE to x 1.655, N3, NF
#     end), lane y 0.82 (NF).
#   pFET band, left: the precharge MPC (XC-MPC-PRE, W 1.0); its gate is
#     MNF's, joined by poly, with the CLK contact left of it.
#   PRE: met1 lane to x 1.655, li1 up to y 2.0 and left to MPC's drain.
#   V_REF: met2 pin on track 8, via at y 1.71, met1 up to an mcon at y 2.22,
#     li1 up across the rail.
# Upper row:
#   pFET band: the keeper MPK (XC-MPK-PRE, W 0.42, bottom of the band)
#     straight above MPC: XC and PRE cross the rail as two straight li1
#     columns (x 0.285, 0.715); MPK's gate contact (S) sits above it.  Then
#     the output inverter MPI (S-MPI-YC) over MNI (S-MNI-VGND), gates linked,
#     its PRE contact under the rail (li1 from the PRE column at y 2.635).
#   nFET band: MNI, then the clamps XC-MNL2-VPWR-MNL1A-YC-MNL1B-VPWR with
#     their V_REF poly bar (y 4.28) and its contact at the right end.
#   XC: met1 from MPK's source (y 3.22) to the clamp strip's XC contact.
#   YC: li1 at y 3.59 from MPI's source to the clamp YC column.
#   S: li1 at y 3.70 from the MPI drain column to MPK's gate contact.
nw::cell_begin ssdv_fa_sum_1 9 full
source [file join [file dirname [info script]] parts ssdv_fa_clamps.tcl]

# ===== lower row ==============================================================
set s 0.22
nw::stack $s 0.235 {VGND MNF NF MNC1 ~N2/0.28 MNB1 ~N1/0.28 MNA1 PRE MNK N3 MNA2 NF MNB2 N3 MNC2 NF} -ncont 1
foreach d {MNF MNC1 MNB1 MNA1 MNK MNA2 MNB2 MNC2} { set g($d) [nw::tx_of $d.g] }
set nf {}; set n3 {}
foreach k [lsort -real -index 0 [lmap k [array names nw::term NF@*] {list [lindex $nw::term($k) 0] $k}]] { lappend nf [lindex $k 0] }
foreach k [lsort -real -index 0 [lmap k [array names nw::term N3@*] {list [lindex $nw::term($k) 0] $k}]] { lappend n3 [lindex $k 0] }
lassign $nf xnf1 xnf2 xnf3
lassign $n3 xn31 xn32
set xpre [nw::tx_of MNA1.d]
set xvg [nw::tx_of MNF.s]
nw::to_rail $xvg 0.42 VGND

# A: poly U (bar y 1.725), contact on its right end over A2
nw::poly [list $g(MNA1) 0.95 $g(MNA1) 1.725 $g(MNA2) 1.725 $g(MNA2) 0.95]
set xpa [expr {$g(MNA2)-0.05}]
nw::pcont $xpa 1.725 v v
# B: wider poly U (bar y 2.175), contact on B2's leg
nw::poly [list $g(MNB1) 0.95 $g(MNB1) 2.175 $g(MNB2) 2.175 $g(MNB2) 0.95]
nw::pcont $g(MNB2) 1.26 v v
# CON: MNK's contact straight above it
nw::poly [list $g(MNK) 0.95 $g(MNK) 1.16]
nw::pcont $g(MNK) 1.16 v v
# C1, C2: a contact each (C1 low, li1 sideways; C2 higher)
nw::poly [list $g(MNC1) 0.95 $g(MNC1) 1.16]
nw::pcont $g(MNC1) 1.16 v h
nw::poly [list $g(MNC2) 0.95 $g(MNC2) 1.80]
nw::pcont $g(MNC2) 1.80 v v

# met1 lanes along the strip
set y1 0.495; set y2 0.82
# PRE: strip contact -> x 1.655 (uncontacted N1 gap), li1 up
set xpr 1.655
nw::join_m1 [list $xpre $xpr] $y1
# N3
nw::join_m1 [list $xn31 $xn32] $y1
# NF: first and last contacts on lane 1 with a riser, middle one on lane 2
nw::mcon $xnf1 $y1 h
nw::mcon $xnf3 $y1 h
nw::m1 [list $xnf1 $y1 $xnf1 $y2 $xnf3 $y2 $xnf3 $y1]
nw::mcon $xnf2 $y2 h

# precharge MPC (XC-MPC-PRE) and its CLK gate joined to MNF's
lassign [sfa_precharge 0.14 PRE $g(MNF)] xxc xpc

# PRE: li1 up from the lane, over to MPC's drain
nw::li [list $xpr $y1 $xpr 2.0 $xpc 2.0]

# C1 - C2 on met1 (lane y 2.24); C1's mcon above its access point
set xc1m 1.15
nw::li [list [nw::tx_of MNC1.g] 1.16 $xc1m 1.16 $xc1m 1.65]
nw::mcon $xc1m 1.65 v
set xc2m [expr {$g(MNC2)-0.09}]
nw::li [list $xc2m 1.80 $g(MNC2) 1.80]
nw::mcon $xc2m 1.80 v
nw::m1 [list $xc1m 1.65 $xc1m 2.24 $xc2m 2.24 $xc2m 1.80]

# V_REF: met2 pin on track 8, via at y 1.71, met1 up to an mcon at y 2.22,
# li1 up across the rail
set xr [nw::supply_pin V_REF 8 signal]
nw::via1 $xr 1.71
set xvr 3.87
nw::mcon $xvr 2.22 h
nw::paint metal1 [expr {$xr-0.13}] 1.71 [expr {$xvr+0.145}] 2.22

# ===== upper row ==============================================================
# keeper MPK above MPC, 0.14 right of it (its hvtp keeps the hvtp spacing
# 0.38 from the cell side, where the hd neighbours bring theirs); S contact
# above it
set pre PRE; set out S
source [file join [file dirname [info script]] parts ssdv_fa_upper.tcl]

# clamps; the V_REF riser comes up from the mcon at y 2.22
sfa_clamps MNL2 3.685 2.22 $xvr $xkx [nw::tx_of MPI.s]

# ===== pins ===================================================================
nw::pin A   input  2.445 1.785 2.765 1.955
nw::pin B   input  [expr {$g(MNB2)-0.085}] 1.095 3.535 1.425
nw::pin CI  input  0.845 1.075 1.235 1.275
nw::pin CON input  1.985 0.995 [expr {$g(MNK)+0.085}] 1.615
nw::pin CLK input  0.145 1.075 0.455 1.275
nw::pin S   output 1.065 3.615 [expr {$xs+0.085}] 3.995
nw::cell_end
