# Procs of the rjb_ full-adder halves' output stage (sourced early by
# rjb_fa_sum_1 and rjb_fa_carry_1, whose upper rows place it the same way).

# Upper row: the long keeper VPWR-MPK-pre ending at the riser column xriser,
# MPI (YN-MPI-VPWR) over MNI (out-MNI-VGND) from xi, gates linked, the clamp
# YN-MNL1-out from xl; supplies to their rails.
proc rfa_upper {xriser xi xl pre out} {
    set ybp 2.955; set ybn 4.555
    nw::stack [expr {$xriser + 0.145 - 1.57}] $ybp [list VPWR MPK $pre]
    nw::stack $xi $ybp {YN MPI VPWR} -ncont 1
    nw::stack $xi $ybn [list $out MNI VGND] -ncont 1
    nw::stack $xl $ybn [list YN MNL1 $out] -ncont 1
    nw::gate_link MPI MNI
    nw::to_rail [nw::tx_of MPK.s] 3.155 VPWR
    nw::to_rail [nw::tx_of MPI.s] 3.27 VPWR
    lassign [nw::T MNI.s] xg2 g1 g2
    nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND
}
# The precharge node's riser (x xriser, from y y0) up to the keeper's drain,
# with its branch under the VPWR rail (y 2.635) to the MPI/MNI gate contact.
proc rfa_pre_branch {xriser y0} {
    set ycb 2.635
    set ypk [lindex [nw::T MPK.d] 2]
    nw::li [list $xriser $y0 $xriser [expr {$ypk-0.085}]]
    lassign [nw::T MPI.g] xm
    set pm [expr {$xm-0.125}]
    nw::poly [list $xm 2.85 $xm $ycb $pm $ycb]
    nw::pcont $pm $ycb v v
    nw::li [list $xriser $ycb $pm $ycb]
    return $pm
}
# The output: MNL1's and MNI's contacts joined on li1 at y 4.80, down to the
# keeper's gate contact at (pk, 3.695) above MPK.
proc rfa_out_down {pk} {
    set yx 4.80
    set xx1 [nw::tx_of MNL1.s]; set xx2 [nw::tx_of MNI.d]
    nw::li [list $xx1 $yx $xx2 $yx]
    set ypkg 3.695
    nw::paint poly [expr {$pk-0.135}] 3.45 [expr {$pk+0.135}] $ypkg
    nw::pcont $pk $ypkg v v
    nw::li [list $pk $ypkg $xx1 $ypkg $xx1 $yx]
    nw::paint locali [expr {$pk-0.085}] 3.61 [expr {$xx1+0.085}] 3.995
}
