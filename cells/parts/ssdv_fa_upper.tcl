# Upper-row keeper and output inverter shared by ssdv_fa_sum_1 and
# ssdv_fa_carry_1 (sourced by both cell scripts): MPK above MPC, 0.14 right
# of the cell side (its hvtp keeps the hvtp spacing 0.38 from the cell side,
# where the hd neighbours bring theirs), MPI/MNI with linked gates.  The
# caller sets pre (PRE, CON), out (S, CO), xxc and xpc (the XC and
# precharge columns coming up from the lower row) and gets back xk, xkx,
# xkp, xs, pp.
nw::stack 0.28 2.955 [list XC MPK $pre] -ncont 1
lassign [nw::T MPK.g] xk
set xkx [nw::tx_of MPK.s]; set xkp [nw::tx_of MPK.d]
nw::poly [list $xk 3.40 $xk 3.70]
nw::pcont $xk 3.70 v v
# XC and the precharge node cross the rail on li1 (XC jogs right above the
# precharge lane)
nw::li [list $xxc 2.40 $xxc 2.95 $xkx 2.95 $xkx 3.10]
nw::li [list $xpc 2.40 $xpc 2.55 $xkp 2.55 $xkp 3.10]

# output inverter
nw::stack 1.27 2.955 [list $out MPI YC] -ncont 2
nw::stack 1.27 4.555 [list $out MNI VGND] -ncont 1
nw::gate_link MPI MNI
lassign [nw::T MNI.s] xgi gi1 gi2
nw::to_rail $xgi [expr {($gi1+$gi2)/2.0}] VGND
lassign [nw::T MPI.g] xi
set pp [expr {$xi+0.125}]
set ypg 2.635
nw::poly [list $xi 2.85 $xi $ypg $pp $ypg]
nw::pcont $pp $ypg v v
nw::li [list $xkp 2.55 $pp 2.55]

# output: MPI/MNI drains, MPK's gate
set xs [nw::tx_of MPI.d]
nw::li [list $xs 3.70 $xs 4.75]
nw::li [list $xk 3.70 $xs 3.70]

