# Lower row shared by ssd_fa_sum_1 and ssd_fa_carry_1 (sourced by both cell
# scripts after nw::cell_begin): the two n-well islands and MNI, wired.
# The caller sets
#   pre      the precharge node (PRE in the sum half, CON in the carry half)
#   out      the output (S, CO)
#   xcstart  x where the XC line at y 0.5 starts (the clamp MNL2's source
#            column: in this row for the sum half, in the upper row for the
#            carry half)
# and gets back xpre (the island's precharge-node column), yx, ypm, ycn,
# xck, pc, pk, pp, pi, xt2, s2 for its own wiring.

# island XC: tap, XC-MPC-<pre> (W 1.0), then MPK (W 0.42, bottom-aligned) in
# the narrower part of the same diffusion
set yp 0.815
set ypt [expr {$yp + [nw::devp MPC w]}]
lassign [nw::island 1.46 0.635 3.455 [expr {$ypt+0.18}] left 0.41] xt t1 t2 xb
nw::stack $xb $yp [list XC MPC $pre] -endext {0.015 -0.02}
nw::ssdfa_step MPC.d $yp {MPK XC}
set xcl [nw::tx_of MPC.s]
set xcr [nw::tx_of MPK.s]
set xpre [nw::tx_of MPC.d]
# XC: clamp source column, tap and both island sources on li1 at y 0.5
set yx 0.5
nw::li [list $xcstart $yx $xcr $yx]
foreach x [list $xt $xcl $xcr] { nw::li [list $x $yx $x 0.95] }
# MPC (CLK) pad on top, jogged left of the precharge column; MPK (output) pad
# on top of the narrow part, jogged right to keep pc_pdiff from the wide part
set xck 2.3
set pc [nw::gate MPC t 0 [expr {$xck - [lindex [nw::T MPC.g] 0]}]]
set pk [nw::gate MPK t 0 0.17]

# island YC: <out>-MPI-YC + tap on the right, as high as MPI (W 1.0)
set yi 0.815
set yit [expr {$yi + [nw::devp MPI w]}]
lassign [nw::island 4.725 0.635 6.235 [expr {$yit+0.18}] right 0.41] xt2 s1 s2 xs
nw::stack [expr {$xs-0.735}] $yi [list $out MPI YC] -endext {0 0.015}
set xmo [nw::tx_of MPI.d]
set xys [nw::tx_of MPI.s]
nw::paint locali [expr {$xys-0.085}] $s1 [expr {$xt2+0.085}] $s2
set pp [nw::gate MPI t]

# MNI in the hd nFET band at the right edge: <out>-MNI-VGND, gate pad on top
nw::stack 6.575 0.235 [list $out MNI VGND]
set xmi [nw::tx_of MNI.d]
set xmg [nw::tx_of MNI.s]
lassign [nw::T MNI.d] - mi1 mi2
nw::to_rail $xmg [expr {($mi1+$mi2)/2.0}] VGND
set pi [nw::gate MNI t]

# output: MPK pad -> MPI drain (y of the pad); MPI drain column down to
# y 0.45 and along to the MNI drain
set yo [lindex $pk 1]
nw::li [list [lindex $pk 0] $yo $xmo $yo]
set ysl 0.45
nw::li [list $xmo $yo $xmo $ysl $xmi $ysl]

# precharge node on met1 at y 2.215: island column -> MPI pad -> MNI pad
set ypm 2.215
set ycn 2.64
nw::li [list $xpre 1.0 $xpre $ycn]
nw::mcon $xpre $ypm
nw::mcon [lindex $pp 0] $ypm
nw::li [list [lindex $pi 0] [lindex $pi 1] [lindex $pi 0] $ypm]
nw::mcon [lindex $pi 0] $ypm
nw::m1 [list $xpre $ypm [lindex $pi 0] $ypm]
