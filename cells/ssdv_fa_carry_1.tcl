# ssdv_fa_carry_1 layout: proposed small-swing domino full-adder carry half
# with the PMOS bodies on VPB (devices and sizes: build/sch/ssdv_fa_carry_1.spice,
# made from schematics/ssd_fa_carry_1.spice), full well plan.  The precharge
# node CON is also the reduced-swing complement output (a pin).
# Same floor plan as ssdv_fa_sum_1 (pull-down strip and precharge MPC in the
# lower row; keeper MPK over MPC, output inverter, clamps in the upper row).
#
# Width: 9 sites (4.14 um).  Lower nFET band: the pull-down strip (2.80 um
# from x 0.215, as far left as its A2 gate may come to MPC, poly-to-
# diffusion 0.075) and, right of it, the second XC clamp finger MNL2B
# (XC-MNL2B-VPWR, up to 0.135 from the right side).  Upper nFET band: MNI
# and the three-gate clamp strip right of the keeper's column (MPK keeps its
# hvtp 0.38 from the cell side), as in ssdv_fa_sum_1.
#
# Lower row:
#   nFET band: VGND-MNF-NF-MNA2-N2-MNB2-NF-MNB1-~N1-MNA1-CON-MNC-N2, then
#     XC-MNL2B-VPWR.  B1/B2 (adjacent) share one poly block with their
#     contact in it; A2/A1 are joined by a poly U around it (bar y 1.70,
#     contact on the bar over N2); MNC has its own contact.  Joins on met1
#     along the strip: lane y 0.495 (N2), lane y 0.82 (NF; CON to x 2.08).
#   pFET band, left: the precharge MPC (XC-MPC-CON, W 1.0), gate joined to
#     MNF's by poly, CLK contact left of it.
#   CON: met1 lane to x 2.08 (uncontacted N1 gap), li1 up to y 2.55 (under
#     the rail) and left to MPC's drain, on up to MPK.
#   XC: met1 at y 2.22 from MPC's source to x 3.43, down to MNL2B's source.
#   V_REF: met2 pin on track 6, via and mcon at y 1.66, li1 to x 3.645 where
#     MNL2B's gate contact sits, and up across the rail to the clamp bar.
#     MNL2B's drain reaches the rail on met1.
# Upper row (as ssdv_fa_sum_1):
#   pFET band: MPK (XC-MPK-CON, W 0.42, bottom of the band) over MPC, fed by
#     the XC and CON li1 columns across the rail; its gate contact (CO) above
#     it.  Output inverter MPI (CO-MPI-YC) over MNI (CO-MNI-VGND), gates
#     linked, CON contact under the rail.
#   nFET band: MNI, then XC-MNL2A-VPWR-MNL1A-YC-MNL1B-VPWR with the V_REF
#     poly bar (y 4.28) and its contact at the right end.
#   XC: met1 from MPK's source (y 3.22) to the clamp strip's XC contact.
#   YC: li1 at y 3.59 from MPI's source to the clamp YC column.
#   CO: li1 at y 3.70 from the MPI drain column to MPK's gate contact.
nw::cell_begin ssdv_fa_carry_1 9 full
source [file join [file dirname [info script]] parts ssdv_fa_clamps.tcl]

# ===== lower row ==============================================================
set s 0.215
nw::stack $s 0.235 {VGND MNF NF MNA2 N2 MNB2 NF MNB1 ~N1 MNA1 CON MNC N2} -ncont 1
foreach d {MNF MNA2 MNB2 MNB1 MNA1 MNC} { set g($d) [nw::tx_of $d.g] }
set nf {}; set n2 {}
foreach k [lsort -real -index 0 [lmap k [array names nw::term NF@*] {list [lindex $nw::term($k) 0] $k}]] { lappend nf [lindex $k 0] }
foreach k [lsort -real -index 0 [lmap k [array names nw::term N2@*] {list [lindex $nw::term($k) 0] $k}]] { lappend n2 [lindex $k 0] }
lassign $nf xnf1 xnf2
lassign $n2 xn21 xn22
set xcon [nw::tx_of MNA1.d]
set xvg [nw::tx_of MNF.s]
nw::to_rail $xvg 0.42 VGND

# B: one poly block over B2/B1 (they share the NF contact) with the contact
set xb [expr {($g(MNB2)+$g(MNB1))/2.0}]
nw::paint poly [expr {$g(MNB2)-0.075}] 0.995 [expr {$g(MNB1)+0.075}] 1.325
nw::pcont $xb 1.16 v h
nw::li [list [expr {$xb-0.0475}] 1.16 [expr {$xb-0.0475}] 1.53]
# A: poly U around it (bar y 1.70), contact on the bar over N2
set xa [expr {$g(MNA2)+0.24}]
nw::poly [list $g(MNA2) 0.95 $g(MNA2) 1.70 $g(MNA1) 1.70 $g(MNA1) 0.95]
nw::pcont $xa 1.70 h v
# C: contact straight above MNC
nw::poly [list $g(MNC) 0.95 $g(MNC) 1.16]
nw::pcont $g(MNC) 1.16 v h

# met1 lanes along the strip: lane 1 (y 0.495) N2; lane 2 (y 0.82) NF, and
# CON from the strip contact to x 2.08 (uncontacted N1 gap)
set y1 0.495; set y2 0.82
nw::join_m1 [list $xn21 $xn22] $y1
nw::join_m1 [list $xnf1 $xnf2] $y2
set xcr [expr {$g(MNA1)-0.145}]
nw::mcon $xcon $y2 h
nw::mcon $xcr $y2 h
nw::paint metal1 $xcr [expr {$y2-0.115}] $xcon [expr {$y2+0.115}]

# precharge MPC (XC-MPC-CON) and its CLK gate joined to MNF's
lassign [sfa_precharge 0.135 CON $g(MNF)] xxc xpc

# CON: li1 up from the lane, over to MPC's drain under the rail
nw::li [list $xcr $y2 $xcr 2.55 $xpc 2.55]

# second XC clamp finger MNL2B right of the strip: drain up to the rail on
# met1, gate contact above it
nw::stack 3.285 [nw::nband_lo_yb MNL2B] {XC MNL2B VPWR} -ncont 1
set xcx [nw::tx_of MNL2B.s]; set xcv [nw::tx_of MNL2B.d]
lassign [nw::T MNL2B.g] xl2b
nw::poly [list $xl2b 0.95 $xl2b 1.16]
nw::pcont $xl2b 1.16 v v
nw::mcon $xcv 0.58 v
nw::m1 [list $xcv 0.58 $xcv [nw::r vpwr_y]]

# XC: met1 at y 2.22 from MPC's source, down to MNL2B's source
nw::mcon $xxc 2.22 h
nw::paint metal1 $xxc 2.165 $xcx 2.305
nw::mcon $xcx 0.58 v
nw::m1 [list $xcx 0.58 $xcx 2.235]

# V_REF: met2 pin on track 6, via and mcon at y 1.66, li1 over to MNL2B's
# gate contact column and up across the rail
set xr [nw::supply_pin V_REF 6 signal]
nw::via1 $xr 1.66
nw::mcon $xr 1.66 v
nw::li [list $xr 1.66 $xl2b 1.66]
set xvr $xl2b

# ===== upper row ==============================================================
# keeper MPK over MPC, 0.14 right of it (its hvtp keeps 0.38 from the cell
# side); CO contact above it
set pre CON; set out CO
source [file join [file dirname [info script]] parts ssdv_fa_upper.tcl]

# clamps; the V_REF riser comes up from MNL2B's gate contact
sfa_clamps MNL2A $xvr 1.16 $xvr $xkx [nw::tx_of MPI.s]

# ===== pins ===================================================================
nw::pin A   input  1.065 1.535 [expr {$xa+0.085}] 1.955
nw::pin B   input  1.525 1.075 [expr {$xb+0.085}] 1.615
nw::pin CI  input  [expr {$g(MNC)-0.165}] 1.075 3.075 1.275
nw::pin CLK input  0.145 1.075 0.455 1.275
nw::pin CON output 1.985 1.40 [expr {$xcr+0.085}] 1.65
nw::pin CO  output 1.065 3.615 [expr {$xs+0.085}] 3.995
nw::cell_end
