# ssd_vref_n0 layout: V_REF generator, n = 0 (devices and sizes:
# schematics/ssd_vref_n0.spice).  MB0 (pfet_01v8_hvt, gate VGND, always on)
# from VPWR to V_REF, and the MOS capacitor MCA..MCD (4 x nfet_01v8 0.65/2.0,
# gate V_REF, source and drain VGND).
# Lower row: capacitor fingers VGND-MCA-VGND-MCB-VGND in the nFET band, their
#   gates joined by a poly bridge above the diffusion (y 0.96..1.11); MB0 in
#   the pFET band (V_REF-MB0-VPWR), its V_REF column on the x = 3.45 met2
#   track, down to a poly contact on the bridge at x 3.20; the V_REF pin
#   (met2 track 7) joins the column.  MB0's gate contact on top (VGND) returns on
#   li1 to the middle VGND column of the capacitor (x 2.57); its VPWR column
#   reaches the rail on met1.
# Upper row: capacitor fingers VGND-MCC-VGND-MCD-VGND, the same bridge below
#   the diffusion (y 4.33..4.48); V_REF climbs on li1 at x 4.40 from a second
#   contact on the lower bridge, across the VPWR rail, to a contact on the
#   upper bridge.
# Width: the capacitor sets it: two L = 2.0 fingers a row with their three
#   contact columns are 4.85 um of diffusion, from x 0.145 -> 4.995 + 0.145
#   edge margin = 5.14 um -> 12 sites (5.52 um).
nw::cell_begin ssd_vref_n0 12 full

# ---------------- capacitor, both rows: cells/parts/ssd_vref_cap.tcl ----------------
source [file join [file dirname [info script]] parts ssd_vref_cap.tcl]
lassign [nw::T MCA.g] - - - xl1
# poly bridges joining the gates of each row (0.075 clear of the diffusion)
nw::paint poly $xl1 0.96 4.54 1.11
nw::paint poly $xl1 4.33 4.54 4.48

# ---------------- MB0, lower pFET band ----------------
set xv 3.45
set yp 1.485
nw::stack [expr {$xv-0.145}] $yp {V_REF MB0 VPWR}
set xpv [nw::tx_of MB0.s]
nw::mcon $xpv [ymid MB0.s] v
nw::m1 [list $xpv [ymid MB0.s] $xpv 2.72]
# gate (VGND) on top, back to the middle VGND column of the capacitor
set pg [nw::gate MB0 t]
nw::li [list [lindex $pg 0] [lindex $pg 1] $xg [lindex $pg 1] $xg 0.9]

# ---------------- V_REF ----------------
# lower bridge contact under MB0's drain column, the pin, and the climb
# (the contact 0.21 clear of MB0's gate end: left of the drain column)
set xb 3.20
nw::pcont $xb 1.16 v h
nw::li [list $xb 1.16 $xv 1.16 $xv [ymid MB0.d]]
nw::supply_pin V_REF 7 signal output
nw::mcon $xv 1.40 v
nw::via1 $xv 1.40
set xu 4.40
nw::pcont $xu 1.16 v v
nw::pcont $xu 4.28 v v
nw::li [list $xu 1.16 $xu 4.28]
nw::cell_end
