# Precharge and clamp pieces shared by ssdv_fa_sum_1 and ssdv_fa_carry_1
# (procs; each cell sources this file once).
#
# sfa_precharge x pre gmnf: the precharge MPC (XC-MPC-pre, W 1.0) in the
#   lower pFET band from x, its gate joined by poly to the pull-down foot's
#   gate (x gmnf) with the CLK contact 0.455 from the left side (the NPC
#   side rule).  Returns {xxc xpc}: the XC and precharge columns.
proc sfa_precharge {x pre gmnf} {
    nw::stack $x 1.485 [list XC MPC $pre]
    set xxc [nw::tx_of MPC.s]; set xpc [nw::tx_of MPC.d]
    lassign [nw::T MPC.g] xmc
    nw::poly [list $gmnf 0.95 $gmnf 1.16 $xmc 1.16 $xmc 1.42]
    nw::pcont 0.455 1.16 v h
    return [list $xxc $xpc]
}

# sfa_clamps l2 pv yvr xvr xkx xyi: the upper-row clamp strip
#   XC-<l2>-VPWR-MNL1A-YC-MNL1B-VPWR from x 2.26, its VPWR contacts up to
#   the rail on met1, the V_REF poly bar (y 4.28) with its contact at x pv
#   and the V_REF li1 riser from (xvr, yvr) to it; XC on met1 from the
#   keeper's source (x xkx, y 3.22), YC on li1 (y 3.59) from MPI's source
#   (x xyi).
proc sfa_clamps {l2 pv yvr xvr xkx xyi} {
    nw::stack 2.26 4.555 [list XC $l2 VPWR MNL1A YC MNL1B VPWR] -ncont 1
    lassign [nw::T $l2.s] _ c1 c2
    set ycl [expr {($c1+$c2)/2.0}]
    foreach k [lsort [array names nw::term VPWR@*]] {
        lassign $nw::term($k) x y
        if {$y < [nw::r vpwr_y]} continue
        nw::mcon $x $ycl v
        nw::m1 [list $x $ycl $x [nw::r vpwr_y]]
    }
    set ypv 4.28
    foreach d [list $l2 MNL1A MNL1B] {
        lassign [nw::T $d.g] xg
        nw::poly [list $xg 4.45 $xg $ypv]
    }
    lassign [nw::T $l2.g] xl2; lassign [nw::T MNL1B.g] xl1b
    nw::poly [list $xl2 $ypv $pv $ypv]
    nw::pcont $pv $ypv v v
    # poly fill between MNL1B's gate and the contact pad, and the riser and
    # the contact's li1 as one block: no notches
    nw::paint poly $xl1b $ypv [expr {$pv-0.1}] [expr {$ypv+0.165}]
    nw::li [list $xvr $yvr $xvr $ypv $pv $ypv]
    nw::paint locali [expr {min($pv,$xvr)-0.085}] [expr {$ypv-0.165}] \
        [expr {max($pv,$xvr)+0.085}] [expr {$ypv+0.085}]
    set xcl [nw::tx_of $l2.s]
    nw::mcon $xkx 3.22 h
    nw::m1 [list $xkx 3.22 $xcl 3.22 $xcl $ycl]
    nw::mcon $xcl $ycl v
    set xyc [nw::tx_of MNL1A.s]
    nw::li [list $xyi 3.59 $xyc 3.59 $xyc $ycl]
}
