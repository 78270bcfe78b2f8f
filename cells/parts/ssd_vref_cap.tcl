# The MOS capacitor of the V_REF generators (sourced by ssd_vref_n0 and
# ssd_vref_n1 after nw::cell_begin): MCA..MCD (nfet_01v8 0.65/2.0, gate V_REF,
# source and drain VGND) as VGND-MCA-VGND-MCB-VGND in the lower nFET band and
# VGND-MCC-VGND-MCD-VGND in the upper one, from x 0.145, every VGND column on
# its rail.  Sets xc1 (strip start), xg (the lower strip's middle VGND
# column), xce (the right end of the upper strip) and the proc ymid.

# middle of a recorded contact column's li1
proc ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }

# (each row's VGND columns go to their rail before the next stack records
# columns at the same x)
set xc1 0.145
nw::stack $xc1 0.235 {VGND MCA VGND MCB VGND}
foreach k [array names nw::term VGND@*] {
    lassign $nw::term($k) x a b
    nw::to_rail $x [expr {$a+0.165}] VGND
}
set xg [nw::tx_of VGND@2.570]
set xce [nw::stack $xc1 4.555 {VGND MCC VGND MCD VGND}]
foreach k [array names nw::term VGND@*] {
    lassign $nw::term($k) x a b
    if {$a > 2.72} { nw::to_rail $x [expr {$b-0.165}] VGND }
}
