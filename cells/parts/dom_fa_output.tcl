# Output stage and wiring procs of the dom_ full-adder halves (sourced by
# dom_fa_carry_1 and dom_fa_sum_1).  Each returns what its caller needs.

# Output inverter VPWR-MPO-out over VGND-MNO-out from x0 (upper row), gates
# linked; returns {ol or} (the gate column's edges).
proc dfa_inverter {x0 out} {
    nw::stack $x0 4.555 [list VGND MNO $out]
    nw::stack $x0 2.955 [list VPWR MPO $out]
    nw::gate_link MPO MNO
    lassign [nw::T MPO.g] - - - ol or
    set xvo [nw::tx_of MPO.s]
    nw::to_rail [nw::tx_of MNO.s] 4.9 VGND
    nw::mcon $xvo 3.25 v
    nw::m1 [list $xvo 3.25 $xvo 2.72]
    return [list $ol $or]
}
# The precharge node's contact under MPO (li1 horizontal) straight above the
# precharge drain xpp, joined to MPO's gate; bar = 1 widens it to the gate.
proc dfa_pre_contact {xpp ol or bar} {
    set ypo 2.635
    nw::paint poly $ol $ypo $or 2.96
    nw::pcont $xpp $ypo v h
    if {$bar} { nw::paint poly $xpp [expr {$ypo-0.165}] $or [expr {$ypo+0.165}] }
    nw::li [list $xpp 1.7 $xpp $ypo]
}
# MPK's gate contact above it, jogged right to xks (y 2.235).
proc dfa_keeper_pad {mpkl mpkr xks} {
    nw::paint poly $mpkl 1.9 $mpkr 2.22
    nw::paint poly $mpkl 2.07 $xks 2.22
    nw::pcont $xks 2.235 v v
}
# The output: inverter drains (column xsc), jog right, down to MPK's contact.
proc dfa_out_route {xsc xks} {
    nw::li [list $xsc 3.2 $xsc 4.8]
    nw::li [list $xsc 3.0 $xks 3.0 $xks 2.235]
}
# The precharge node: li1 column x 0.255 from the upper strip's contact xup
# down to y 1.7, met1 lane y 1.7 to the precharge drain xpp, met1 L (y 0.6)
# to the lower strip's contact xlow.
proc dfa_pre_route {xup xpp xlow} {
    set xpc 0.255
    nw::li [list $xpc 1.7 $xpc 4.6 $xup 4.6]
    nw::mcon $xpc 1.7 v
    nw::m1 [list $xpc 1.7 $xpp 1.7]
    nw::mcon $xpp 1.695 h
    nw::mcon $xlow 0.6 h
    nw::m1 [list $xlow 0.6 $xpc 0.6 $xpc 1.7]
}
# A gate contact under an upper-strip device, jogged right 0.01 (y 4.18);
# returns its x.
proc dfa_under_pad {dev} {
    lassign [nw::T $dev.g] xk - - kl kr
    set xkp [expr {$xk + 0.01}]
    nw::paint poly $kl 4.18 $kr 4.45
    nw::pcont $xkp 4.18 v v
    return $xkp
}
