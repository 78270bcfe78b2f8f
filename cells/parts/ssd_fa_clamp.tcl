# The output clamp of the ssd_ full-adder halves (sourced by ssd_fa_carry_1
# and ssd_fa_sum_1): two fingers VPWR-MNL1A-YC-MNL1B-VPWR in the upper row,
# YC straight above the YC island's tap (xt2, its li1 top s2), gates joined
# by a poly bar below with the V_REF contact right of MNL1B (pr1), VPWR on
# met1 at y 4.88 and down to the rail.
set xm [expr {$xt2 - 0.575}]
set pr1 [nw::clamp2 $xm MNL1A YC MNL1B]
nw::li [list $xt2 $s2 $xt2 4.8]
