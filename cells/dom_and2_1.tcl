# dom_and2_1 layout: plain domino AND2 (devices and sizes: schematics/dom_and2_1.spice)
# Lower row: pull-down stack PRE-A-B-CLK-VGND, precharge MPC and keeper MPK.
# Upper row: output inverter MPO/MNO.  PRE runs on met1 low in the lower row
# and up on li1 to the inverter gate; X runs on li1 down to the keeper gate.
nw::cell_begin dom_and2_1 7 full

# pull-down stack and its gate contacts (A, B low/high/low so pads clear)
nw::stack 0.145 0.235 {PRE MNA ~N1 MNB ~N2 MNF VGND} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa 1.16 [expr {$xa-0.06}] 1.16]
nw::pcont [expr {$xa-0.06}] 1.16 v h
nw::poly [list $xb 0.81 $xb 1.70]
nw::pcont $xb 1.70 v v
nw::poly [list $xf 0.81 $xf 1.16 1.86 1.16 1.86 1.42]
nw::pcont [expr {$xf+0.06}] 1.16 v h
set xg [nw::tx_of VGND@1.440]
nw::to_rail $xg 0.45 VGND

# precharge and keeper: VPWR-MPC-PRE-MPK-VPWR, MPC gate column at x=1.86
nw::stack 1.5 1.485 {VPWR MPC PRE MPK VPWR}
foreach k [array names nw::term VPWR@*] {
    set x [lindex $nw::term($k) 0]
    nw::to_rail $x 1.7 VPWR
}
lassign [nw::T MPK.g] xk
nw::poly [list $xk 1.42 $xk 1.16 [expr {$xk+0.13}] 1.16]
nw::pcont [expr {$xk+0.13}] 1.16 v v

# PRE: met1 (above the VGND strap) from the stack top (x=0.29) to the
# precharge drain, li1 up to
# the inverter gate
set xp1 [nw::tx_of PRE@0.290]
set xp2 [nw::tx_of MPC.d]
# (met1 kept 0.17 below the CLK pin's access points at y 1.19)
nw::mcon $xp1 0.59 v
nw::paint metal1 [expr {$xp1-0.115}] 0.735 [expr {$xp2+0.115}] 0.875
nw::mcon $xp2 0.805
nw::li [list $xp2 0.56 $xp2 4.28 2.43 4.28]

# output inverter in the upper row, gate column xo
set xo 2.635
nw::stack [expr {$xo-0.36}] 2.955 {VPWR MPO X}
nw::stack [expr {$xo-0.36}] 4.555 {VGND MNO X} -ncont 1
nw::gate_link MPO MNO
nw::poly [list $xo 4.28 2.43 4.28]
nw::pcont 2.43 4.28 v h
set xv [nw::tx_of MPO.s]
nw::to_rail $xv 3.5 VPWR
set xn [nw::tx_of MNO.s]
nw::to_rail $xn 4.9 VGND
set xx [nw::tx_of MPO.d]
nw::li [list $xx 4.9 $xx 1.16 [expr {$xk+0.13}] 1.16]

# pins
nw::pin A  input  0.145 1.075 0.315 1.615
nw::li [list 0.23 1.16 [expr {$xa-0.06}] 1.16]
nw::pin B  input  0.605 1.445 0.95 1.955
nw::pin CLK input 1.065 1.075 1.695 1.275
nw::pin X  output [expr {$xx-0.085}] 1.445 3.075 2.215
nw::cell_end
