# Output clamp wiring shared by rjb_fa_sum_1 and rjb_fa_carry_1 (sourced by
# both cell scripts, whose upper rows place MNL1, MPI the same way): YN on
# met1 and the V_REF pin.  The caller sets vref_track (the met2 track of
# the V_REF pin).
# YN on met1: MNL1 drain to MPI drain
set xy1 [nw::tx_of MNL1.d]
lassign [nw::T MNL1.d] - y1a y1b
set yy1 [expr {($y1a+$y1b)/2.0}]
set xy2 [nw::tx_of MPI.d]
nw::mcon $xy1 $yy1 h
nw::mcon $xy2 3.27 v
nw::m1 [list $xy1 $yy1 $xy2 $yy1 $xy2 3.27]

# V_REF: met2 pin on track $vref_track (at the right edge), via and mcon at
# its top, li1 up across the VPWR rail along the right edge (met2 stays out of
# the rail bands), via up to met2 in the upper row, met2 over to the MNL1
# gate pad (jogged left of the gate, y 4.28), via1 and mcon there.
lassign [nw::T MNL1.g] xl
set pl [expr {$xl-0.21}]
set ypl 4.28
nw::poly [list $xl 4.45 $xl $ypl $pl $ypl]
nw::pcont $pl $ypl v h
set xr [nw::supply_pin V_REF $vref_track signal]
set yvr [expr {[lindex [nw::r supply_pin_y] 1] - 0.16}]
set xrv [expr {min($xr, $nw::width - 0.17 - 0.085)}]
set yup 3.40
nw::via1 $xr $yvr
nw::mcon $xrv $yvr v
nw::li [list $xrv $yvr $xrv $yup]
nw::mcon $xrv $yup v
nw::via1 $xrv $yup
nw::m2 [list $xrv $yup $pl $yup $pl $ypl]
nw::via1 $pl $ypl h
nw::mcon $pl $ypl v
