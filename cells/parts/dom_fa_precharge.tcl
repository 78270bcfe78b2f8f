# Precharge/keeper strip and the CLK bar of the dom_ full-adder halves
# (sourced by dom_fa_carry_1 and dom_fa_sum_1 after their pull-down strips).
# The caller sets pre (the precharge node: CON or PRE) and xr (the NF riser's
# x in the lower band); gets back xv1, xpp, xv2, xmpc, mpcl, mpcr, xmpk, mpkl,
# mpkr, ycb and xck.
# ---- precharge / keeper strip (lower pFET band) -------------------------------
set x0p [expr {$xr + 0.085 + 0.17 + 0.085 - 0.145}]
nw::stack $x0p 1.485 [list VPWR MPC $pre MPK VPWR]
set xv1 [nw::tx_of MPC.s]
set xpp [nw::tx_of MPC.d]
set xv2 [nw::tx_of MPK.s]
# (mcon low on the rail: clear of MPO's contact above)
nw::li [list $xv1 1.7 $xv1 2.62]
nw::mcon $xv1 2.62 v
nw::mcon $xv2 1.695 v
nw::m1 [list $xv2 1.695 $xv2 2.72]
lassign [nw::T MPC.g] xmpc - - mpcl mpcr
lassign [nw::T MPK.g] xmpk - - mpkl mpkr

# CLK: MNF column up to a bar at y 1.16, over to MPC's column; contact on it
set ycb 1.16
lassign [nw::T MNF.g] - - - fl fr
nw::paint poly $fl 0.9 $fr [expr {$ycb+0.075}]
nw::paint poly $fl [expr {$ycb-0.075}] $mpcr [expr {$ycb+0.075}]
nw::paint poly $mpcl [expr {$ycb-0.075}] $mpcr 1.40
set xck [expr {$xr + 0.085 + 0.17 + 0.085}]
nw::pcont $xck $ycb v v
nw::paint poly $xck [expr {$ycb-0.165}] $mpcr [expr {$ycb+0.165}]
