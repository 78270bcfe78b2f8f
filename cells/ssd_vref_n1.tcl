# ssd_vref_n1 layout: V_REF generator, n = 1 (devices and sizes:
# schematics/ssd_vref_n1.spice).  MB1 (nfet_01v8, diode-connected: gate and
# drain VPWR, source V_REF) and the MOS capacitor MCA..MCD (4 x nfet_01v8
# 0.65/2.0, gate V_REF, source and drain VGND).
# Lower row: capacitor fingers VGND-MCA-VGND-MCB-VGND, their gates joined by
#   a poly bridge above the diffusion (y 0.96..1.11) that runs on to x 5.41;
#   the V_REF pin (met2 track 7, x 3.45) on a bridge contact there.
# Upper row: capacitor fingers VGND-MCC-VGND-MCD-VGND with the same bridge
#   below the diffusion (y 4.33..4.48), then MB1 (V_REF-MB1-VPWR).  MB1's
#   V_REF column (x 5.41) is the V_REF trunk: li1 down across the VPWR rail to
#   a contact on the lower bridge, and across at y 4.26 to a contact on the
#   upper bridge.  MB1's gate contact below the diffusion, jogged right (clear
#   of the trunk), joins its VPWR column, which runs down to the VPWR rail.
# Width: the upper row sets it: 4.85 um of capacitor diffusion (two L = 2.0
#   fingers, three contact columns) from x 0.145, diffusion spacing 0.27,
#   MB1's 0.72 um, 0.145 edge margin: 6.13 um -> 14 sites (6.44 um).
nw::cell_begin ssd_vref_n1 14 full

# ---------------- capacitor, both rows: cells/parts/ssd_vref_cap.tcl ----------------
source [file join [file dirname [info script]] parts ssd_vref_cap.tcl]
lassign [nw::T MCA.g] - - - xl1
lassign [nw::T MCD.g] - - - - xr2

# ---------------- MB1, upper row ----------------
nw::stack [expr {$xce+0.27}] 4.555 {V_REF MB1 VPWR}
set xt [nw::tx_of MB1.s]
set xpv [nw::tx_of MB1.d]
lassign [nw::T MB1.g] xgc
# gate pad jogged right, 0.17 (li1) clear of the trunk, onto the VPWR column
set pg [nw::gate MB1 b 0 [expr {$xt + 0.085 + 0.17 + 0.085 - $xgc}]]
nw::li [list [lindex $pg 0] [lindex $pg 1] $xpv [lindex $pg 1]]
nw::to_rail $xpv [ymid MB1.d] VPWR

# ---------------- V_REF ----------------
# poly bridges joining the capacitor gates of each row (0.075 clear of the
# diffusion); the lower one runs on to the trunk
nw::paint poly $xl1 0.96 [expr {$xt+0.135}] 1.11
nw::paint poly $xl1 4.33 $xr2 4.48
set xv [nw::supply_pin V_REF 7 signal output]
nw::pcont $xv 1.16 v v
nw::li [list $xv 1.16 $xv 1.40]
nw::mcon $xv 1.40 v
nw::via1 $xv 1.40
# trunk: lower bridge contact -> MB1 source column; upper bridge contact
nw::pcont $xt 1.16 v v
nw::li [list $xt 1.16 $xt [ymid MB1.s]]
set xu [expr {$xr2 - 0.135}]
# (y 4.26: the li1 passes 0.17 below the VGND column at x 4.85)
nw::pcont $xu 4.26 v h
nw::li [list $xu 4.26 $xt 4.26]
nw::cell_end
