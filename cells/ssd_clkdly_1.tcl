# ssd_clkdly_1 layout: delayed evaluation clock (devices and sizes:
# schematics/ssd_clkdly_1.spice).  Full well plan.  CLKD = CLK AND D4, D4 =
# CLK through four inverters: the rising edge waits for the chain, the
# falling edge only for the NAND and the output inverter.
# Width: 8 sites (3.68 um), set by the inverter chain in the lower row: two
# stacks D-g-VPWR-g-D of L 0.25 gates, 1.35 um each, 0.27 apart.
#
# Lower row: the chain, pFET over nFET, gates linked through the gap:
#   D1-MP1/MN1-V-MP2/MN2-D2 (x 0.145) and D3-MP3/MN3-V-MP4/MN4-D4 (x 1.765).
#   Drains are joined pFET to nFET on met1 (x 0.29, 1.35, 1.91, 2.97), so
#   that two li1 lanes in the gap stay free: y 0.93 (D1 -> MP2/MN2, D3 ->
#   MP4/MN4) and y 1.61 (D2 -> MP3/MN3).  pFETs raised to y 1.93 for the
#   lanes; their VPWR contacts reach the rail on met1.
# Upper row: NAND pFETs VPWR-MPNAA-NB-MPNAB-VPWR-MPNB-NB (x 0.195) over the
#   NAND nFETs VGND-MNNB-~NN-MNNA-NB (MNNB linked to MPNAB, MNNA to MPNB),
#   output inverter VPWR-MPO-CLKD over VGND-MNO-CLKD at the right.
# Crossing the VPWR rail (no met2 in the rail bands):
#   CLK  on poly: MP1/MN1's gate column runs straight up into MPNAA's gate
#        (x 0.555); MPNAA, MPNAB (and MNNB) joined by a poly bar above the
#        NAND pFETs, CLK contact on it.
#   D4   on li1 in the rail lane: MP4's drain column up to y 2.635, left to a
#        contact under MPNB (jogged clear of the chain's pFETs below).
# NB: met1 from the NAND pFET drain x 0.77 to the NB column x 1.63 (pFET and
#   nFET drains), li1 along y 4.28 to the output inverter's contact.
nw::cell_begin ssd_clkdly_1 8 full

proc ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }

# ================= lower row: inverter chain =================
set yn 0.235
set yp 1.93
nw::stack 0.145 $yp {D1 MP1 VPWR MP2 D2}
nw::stack 0.145 $yn {D1 MN1 VGND MN2 D2}
nw::stack 1.765 $yp {D3 MP3 VPWR MP4 D4}
nw::stack 1.765 $yn {D3 MN3 VGND MN4 D4}
foreach i {1 2 3 4} { nw::gate_link MP$i MN$i }
foreach d {MP1.s MP3.s} {
    set x [nw::tx_of $d]; set y [ymid $d]
    nw::mcon $x $y v
    nw::m1 [list $x $y $x [nw::r vpwr_y]]
}
foreach d {MN1.s MN3.s} { nw::to_rail [nw::tx_of $d] [ymid $d] VGND }
# drains: pFET to nFET on met1
# (nFET mcons raised: their met1 keeps 0.14 from the VGND rail)
set ycn 0.525
set ycp [ymid MP1.d]
foreach d {MN1.d MN2.d MN3.d MN4.d} {
    set x [nw::tx_of $d]
    nw::mcon $x $ycn v
    nw::mcon $x $ycp v
    nw::m1 [list $x $ycn $x $ycp]
}
# lanes
set yln 0.93
set ylp 1.61
# D1 -> MP2/MN2 pad (lane y 0.93); D3 -> MP4/MN4 pad
foreach {src g} {MN1.d MN2 MN3.d MN4} {
    set x [nw::tx_of $src]
    set xg [lindex [nw::T $g.g] 0]
    nw::pcont $xg $yln v h
    nw::li [list $x $ycn $x $yln $xg $yln]
}
# D2 -> MP3/MN3 pad (lane y 1.61)
set x2 [nw::tx_of MP2.d]
set xg3 [lindex [nw::T MN3.g] 0]
nw::pcont $xg3 $ylp v h
nw::li [list $x2 $ycp $x2 $ylp $xg3 $ylp]

# ================= upper row =================
set yp2 2.955
set yn2 4.555
# ---- NAND: pFETs NB-MPNAA-VPWR-MPNAB-NB-MPNB-VPWR (MPNAA right over MP1:
# CLK's poly column), nFETs VGND-MNNB-~NN-MNNA-NB under MPNAB and MPNB
nw::strip $yp2 {NB MPNAA VPWR MPNAB NB MPNB VPWR} {0.29 0.505 0.72 0.935 1.15 1.365 1.58}
nw::strip $yn2 {VGND MNNB ~NN MNNA NB} {0.72 0.935 1.15 1.365 1.58} -ncont 1
nw::gate_link MPNAB MNNB
nw::gate_link MPNB MNNA
foreach x {0.72 1.58} { nw::to_rail $x [ymid MPNAA.s] VPWR }
nw::to_rail 0.72 [ymid MNNB.s] VGND
# CLK: MP1's gate column up through the rail into MPNAA's gate
# (as wide as MPNAA's gate where it passes MPNAB's end cap)
lassign [nw::T MP1.g] - - gt1 pl1 pr1
lassign [nw::T MPNAA.g] - gb2 - ql qr
nw::paint poly $pl1 $gt1 $pr1 2.60
nw::paint poly $ql 2.60 $qr $gb2
# MPNAA and MPNAB gates joined by a bar above the pFETs; CLK contact on it
set ycb 3.70
lassign [nw::T MPNAA.g] - - gt3 al ar
lassign [nw::T MPNAB.g] - - - bl br
nw::paint poly $al $gt3 $ar [expr {$ycb+0.165}]
nw::paint poly $bl $gt3 $br [expr {$ycb+0.165}]
nw::paint poly $al [expr {$ycb-0.165}] $br [expr {$ycb+0.165}]
set xcb 0.72
nw::pcont $xcb $ycb v v
# ---- output inverter VPWR-MPO-CLKD over VGND-MNO-CLKD
nw::strip $yp2 {VPWR MPO CLKD} {2.70 2.915 3.13} -ncont 2
nw::strip $yn2 {VGND MNO CLKD} {2.70 2.915 3.13} -ncont 1
nw::gate_link MPO MNO
set xvo 2.70
nw::mcon $xvo 3.10 v
nw::m1 [list $xvo 3.10 $xvo [nw::r vpwr_y]]
nw::to_rail 2.70 [ymid MNO.s] VGND
set xo 3.13
nw::li [list $xo [ymid MPO.d] $xo [ymid MNO.d]]
# ---- NB: met1 at y 3.50 from the NAND drains (pFET columns raised to it,
# nFET contact down to it) to the output inverter's contact (jogged left)
set ynl 3.50
set ynp 4.28
set xnp 2.79
lassign [nw::T MPO.g] xg - - gl gr
nw::pcont $xnp $ynp v v
nw::paint poly [expr {$xnp-0.135}] [expr {$ynp-0.165}] $gr [expr {$ynp+0.165}]
foreach x {0.29 1.15} {
    nw::li [list $x [ymid MPNAA.d] $x $ynl]
    nw::mcon $x $ynl h
}
nw::mcon 1.58 [ymid MNNA.d] v
nw::mcon $xnp $ynp v
nw::m1 [list 0.29 $ynl $xnp $ynl $xnp $ynp]
nw::m1 [list 1.58 $ynl 1.58 [ymid MNNA.d]]
# ---- D4: MP4's drain up into the rail lane, left to a free column (x 2.14)
# between the NAND and the inverter, up to y 4.28, left to MNNA/MPNB's contact
set x4 [nw::tx_of MP4.d]
set xd 2.14
set xd4 1.45
nw::pcont $xd4 $ynp v v
lassign [nw::T MNNA.g] xma - - mal mar
nw::paint poly $mal $ynp [expr {$xd4+0.135}] [expr {$ynp+0.165}]
nw::paint poly $mal [expr {$ynp-0.165}] [expr {$xd4+0.135}] $ynp
nw::li [list $x4 $ycp $x4 [nw::r vpwr_y] $xd [nw::r vpwr_y] $xd $ynp $xd4 $ynp]

# ---- pins
nw::pin CLK input 0.605 [expr {$ycb-0.165}] [expr {$xcb+0.085}] 3.995
nw::pin CLKD output [expr {$xo-0.085}] 3.825 3.535 3.995
nw::cell_end
