# ssd_clkdly_1 layout: delayed evaluation clock (devices and sizes:
# schematics/ssd_clkdly_1.spice).  Full well plan.  CLKD = CLK AND D4, D4 =
# CLK through four inverters: the rising edge waits for the chain, the
# falling edge only for the NAND and the output inverter.
# Width: 8 sites (3.68 um), set by the inverter chain in the lower row: two
# stacks D-g-VPWR/VGND-g-D of L 0.25 gates, 1.35 um each, 0.27 apart
# (2.97 um of diffusion; 7 sites leave 2.93).
#
# Lower row: the chain, pFET over nFET, gates linked through the gap:
#   D1-MP1/MN1-V-MP2/MN2-D2 (x 0.145) and D3-MP3/MN3-V-MP4/MN4-D4 (x 1.765).
#   Drains are joined pFET to nFET on met1 (x 0.29, 1.35, 1.91, 2.97), so
#   that two li1 lanes in the gap stay free: y 0.93 (gate pads next to the
#   nFETs: D1 -> MP2/MN2, D3 -> MP4/MN4) and y 1.61 (pads next to the pFETs:
#   CLK -> MP1/MN1, D2 -> MP3/MN3).  pFETs raised to y 1.93 for the lanes.
# Upper row: output inverter CLKD-MPO/MNO-V (x 0.145, gates linked, NB pad
#   jogged right under the VPWR/VGND column), NAND pFETs
#   V-MPNAA-NB-MPNAB-V (MPNA as two fingers, x 1.135) and V-MPNB-NB
#   (x 2.555), NAND nFETs VGND-MNNB-NN-MNNA-NB (x 2.195), MPNB/MNNA gates
#   linked (D4).  CLK: poly bar over the MPNA gates, li1 to the MNNB pad and
#   the CLK pin; on met2 down to the MP1/MN1 pad.  D4: met2 from the lower
#   row to the D4 pad.  NB: met1 at y 3.22 from the MPNA drain and the
#   NB column (x 3.13, MPNB and MNNA drains on li1) to the output gate pad.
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
# (their li1 meets the rail strip below, whose mcons are the upper row's)
foreach d {MP1.s MP3.s} { set x [nw::tx_of $d]; nw::li [list $x [ymid $d] $x 2.72] }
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
# CLK -> MP1/MN1 pad, li1 right to the met2 via
set xg1 [lindex [nw::T MN1.g] 0]
nw::pcont $xg1 $ylp v h
set xcv 0.75
nw::li [list $xg1 $ylp $xcv $ylp]
nw::mcon $xcv $ylp v
nw::via1 $xcv $ylp v
# D4: via on its drain met1
set x4 [nw::tx_of MN4.d]
set yd4 1.3
nw::via1 $x4 $yd4 v

# ================= upper row =================
set yp2 2.955
set yn2 4.555
# ---- output inverter
nw::stack 0.145 $yp2 {CLKD MPO VPWR} -ncont 2
nw::stack 0.145 $yn2 {CLKD MNO VGND} -ncont 1
nw::gate_link MPO MNO
nw::to_rail [nw::tx_of MPO.s] [ymid MPO.s] VPWR
nw::to_rail [nw::tx_of MNO.s] [ymid MNO.s] VGND
set xo [nw::tx_of MPO.d]
nw::li [list $xo [ymid MPO.d] $xo [ymid MNO.d]]
# NB pad jogged right under the VPWR/VGND column
set xnb 0.72
set ynb 4.28
lassign [nw::T MPO.g] - - - gl gr
nw::pcont $xnb $ynb v v
nw::paint poly $gl [expr {$ynb-0.165}] $xnb [expr {$ynb+0.165}]

# ---- NAND pFETs
nw::stack 1.135 $yp2 {VPWR MPNAA NB MPNAB VPWR}
nw::stack 2.555 $yp2 {VPWR MPNB NB}
foreach d {MPNAA.s MPNAB.s MPNB.s} { nw::to_rail [nw::tx_of $d] [ymid $d] VPWR }
# ---- NAND nFETs
nw::stack 2.195 $yn2 {VGND MNNB ~NN MNNA NB} -ncont 1
nw::to_rail [nw::tx_of MNNB.s] [ymid MNNB.s] VGND
nw::gate_link MPNB MNNA

# ---- CLK: bar over the MPNA gates, contact at x 1.71, li1 to the MNNB pad
set ycb 3.695
lassign [nw::T MPNAA.g] - - - cl1 cr1
lassign [nw::T MPNAB.g] - - - cl2 cr2
set ypt [lindex [nw::T MPNAA.yd] 1]
# gate columns up into a bar as high as the contact pad (no notches)
nw::paint poly $cl1 $ypt $cr1 [expr {$ycb+0.165}]
nw::paint poly $cl2 $ypt $cr2 [expr {$ycb+0.165}]
nw::paint poly $cl1 [expr {$ycb-0.165}] $cr2 [expr {$ycb+0.165}]
set xcb [nw::tx_of MPNAA.d]
nw::pcont $xcb $ycb v v
lassign [nw::T MNNB.g] xnn - - nl nr
set xcn [expr {$xnn-0.06}]
nw::pcont $xcn $ynb v v
nw::paint poly $nl $ynb $nr [lindex [nw::T MNNB.g] 1]
nw::li [list $xcb $ycb $xcb $ynb $xcn $ynb]
# CLK to the lower row on met2
set ycv 4.0
nw::mcon $xcb $ycv v
nw::via1 $xcb $ycv v
nw::m2 [list $xcb $ycv $xcb 2.45 $xcv 2.45 $xcv $ylp]

# ---- D4: pad jogged left of the MPNB/MNNA link, met2 from the lower row
set xd4 2.70
set yd4p 3.70
lassign [nw::T MPNB.g] - - - dl dr
nw::pcont $xd4 $yd4p v v
nw::paint poly [expr {$xd4-0.135}] [expr {$yd4p-0.165}] $dr [expr {$yd4p+0.165}]
nw::mcon $xd4 $yd4p v
nw::via1 $xd4 $yd4p v
nw::m2 [list $x4 $yd4 $x4 3.3 $xd4 3.3 $xd4 $yd4p]

# ---- NB: column x 3.13 (MPNB drain up to the MNNA drain), met1 at y 3.22
# from the MPNA drain and the column to the output gate pad
set xnc [nw::tx_of MPNB.d]
nw::li [list $xnc [ymid MPNB.d] $xnc [ymid MNNA.d]]
set ynl 3.22
nw::mcon $xcb $ynl h
nw::mcon $xnc $ynl h
nw::mcon $xnb $ynb v
nw::m1 [list $xnc $ynl $xnb $ynl $xnb $ynb]

# VPWR li1 on the middle rail: the lower- and upper-row contacts join there
nw::paint locali 0.635 2.635 2.785 2.805

# ---- pins
nw::pin CLK input [expr {$xcn-0.085}] 4.115 2.615 4.445
nw::pin CLKD output 0.145 3.4 [expr {$xo+0.085}] 4.6
nw::cell_end
