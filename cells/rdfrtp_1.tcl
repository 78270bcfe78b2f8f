# rdfrtp_1 layout: retention D flip-flop with reset (devices and sizes:
# schematics/rdfrtp_1.spice).  29 sites (13.34 um): it fits between the tap
# cells that OpenROAD's tapcell -distance 14 leaves in a double row.
#
# The flop proper (VPWR) sits on a slot grid: gate columns at
# x = 1.15 + 0.92 k (every other hd track), diffusion nodes between them at
# the half slots; each row's nets run on met2 tracks of their own (every
# met2 / via1 0.38 clear of the rails), joined by li1 and an mcon + via1
# stack at each terminal.
#   lower row: NOR b = NOR(rst, a) (cols 0-1), the master (D -> a clocked
#              inverter, feedback b -> a, cols 2-5), ckb = !CLK (col 6).
#   upper row: NOR t = NOR(rst, s) (cols 0-1), the slave (b -> s clocked
#              inverter, feedback t -> s, cols 2-5), Q = !s (cols 6-7),
#              rst = !RESET_B (col 8).
# Four gate columns run as one poly line through both rows, across the VPWR
# rail: col 0 rst (both NORs), col 3 CLK (master-in pFET, both slave
# CLK devices), col 4 ckb (master-feedback pFET, both slave ckb devices),
# col 5 b (master feedback, slave-in pFET).  The master's clocked-inverter
# nFETs in cols 3 and 4 carry the other clock and have poly of their own.
# b reaches the upper row on li1 at x 3.45, where both rows have
# uncontacted diffusion.
# The retention part (VPWRA) sits right of the flop:
#   lower row: an n-well island tied to VPWRA (tap at its left), 1.45 from
#              the master's last pFET (nwell.2a + enclosure), with the two
#              balloon pull-ups (pfet_01v8_hvt), the VPWRA met2 pin on its
#              own track, and the balloon pull-downs right of it.
#   upper row: bqb-MNS2(SAVE)-s-MNR1(bq)-y-MNR2(bqb)-t-MNS1(SAVE)-bq and the
#              restore tail y-MNR3(RESTORE)-VGND, routed on li1 / met1 in the
#              space the upper pFET band leaves free there.
nw::cell_begin rdfrtp_1 29 island

# ------------------------------------------------------------- helpers --
set SP 0.92
set X0 1.15
proc sx {k} { return [expr {$::X0 + $::SP*$k}] }

# A strip of series devices on one diffusion: elems {n NET X  g DEV X ...};
# a node with X "" is uncontacted.  The first and last nodes are contacted;
# the diffusion ends 0.145 beyond them.  Records ::G(dev) = {x yb yt} and
# ::C(NET@x) = {x l1 l2}.
proc ss {yb W elems} {
    set kinds $nw::kinds; set m2k $nw::model2kind
    set yt [expr {$yb + $W}]
    set xs {}
    set diff ""
    foreach {t name x} $elems {
        if {$t eq "g"} {
            set K [dict get $kinds [dict get $m2k [nw::devp $name model]]]
            if {abs([nw::devp $name w] - $W) > 1e-9} { nw::die "rdfrtp_1: $name is not $W wide" }
            set diff [dict get $K diff]; set diffc [dict get $K diffc]
        }
        if {$x ne ""} { lappend xs $x }
    }
    nw::paint $diff [expr {[lindex $xs 0]-0.145}] $yb [expr {[lindex $xs end]+0.145}] $yt
    set ys [nw::contacts_y $yb $yt]
    set c 0.085
    foreach {t name x} $elems {
        if {$t eq "g"} {
            set K [dict get $kinds [dict get $m2k [nw::devp $name model]]]
            nw::paint [dict get $K fet] [expr {$x-0.075}] $yb [expr {$x+0.075}] $yt
            nw::paint poly [expr {$x-0.075}] [expr {$yb-0.13}] [expr {$x+0.075}] $yb
            nw::paint poly [expr {$x-0.075}] $yt [expr {$x+0.075}] [expr {$yt+0.13}]
            set ::G($name) [list $x $yb $yt]
        } elseif {$x ne ""} {
            foreach y $ys { nw::paint $diffc [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}] }
            set l1 [expr {[lindex $ys 0]-$c-0.08}]; set l2 [expr {[lindex $ys end]+$c+0.08}]
            nw::paint locali [expr {$x-$c}] $l1 [expr {$x+$c}] $l2
            set ::C($name@[nw::fmt $x]) [list $x $l1 $l2]
        }
    }
}
proc cy {net x} { lassign $::C($net@[nw::fmt $x]) xx l1 l2; return [expr {($l1+$l2)/2.0}] }
# poly from a gate to a pad at y (and, for a pFET/nFET pair of one net, the
# poly between the two strips); the contact's poly pad lies along x, its li1
# along y.
proc pad {y args} {
    foreach d $args {
        lassign $::G($d) x yb yt
        if {$y < $yb} { nw::paint poly [expr {$x-0.075}] $y [expr {$x+0.075}] $yb } \
        else          { nw::paint poly [expr {$x-0.075}] $yt [expr {$x+0.075}] $y }
    }
    nw::pcont $x $y h v
    return $x
}
# li1 from y1 to y2 at x
proc vli {x y1 y2} { if {abs($y1-$y2) > 1e-6} { nw::li [list $x $y1 $x $y2] } }
# li1 - mcon - met1 - via1 - met2 stack at (x, y)
proc stk {x y} {
    nw::paint locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    nw::paint viali  [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    nw::paint metal1 [expr {$x-0.16}]  [expr {$y-0.13}]  [expr {$x+0.16}]  [expr {$y+0.13}]
    nw::paint via1   [expr {$x-0.13}]  [expr {$y-0.13}]  [expr {$x+0.13}]  [expr {$y+0.13}]
    nw::paint metal2 [expr {$x-0.16}]  [expr {$y-0.13}]  [expr {$x+0.16}]  [expr {$y+0.13}]
}
# a net on the met2 track y: terminals {x ystart ...} each join it on li1
proc route {y terms} {
    set xs {}
    foreach {x y0} $terms { vli $x $y0 $y; stk $x $y; lappend xs $x }
    set xs [lsort -real $xs]
    if {[llength $xs] > 1} { nw::m2 [list [lindex $xs 0] $y [lindex $xs end] $y] }
}

proc h {k} { return [expr {[sx $k]+0.46}] }
set W 0.42

# --------------------------------------------------------- lower row --
set nL 0.235; set pL 1.85
ss $pL $W [list n b [h -1] g MP4 [sx 0] n p3 "" g MP3 [sx 1] n VPWR [h 1] g MP1 [sx 2] n p1 "" g MP2 [sx 3] \
               n a [h 3] g MP6 [sx 4] n p5 "" g MP5 [sx 5] n VPWR [h 5] g MPC1 [sx 6] n ckb [h 6]]
ss $nL $W [list n VGND [h -1] g MN4 [sx 0] n b [h 0] g MN3 [sx 1] n VGND [h 1] g MN1 [sx 2] n n1 "" g MN2 [sx 3] \
               n a [h 3] g MN6 [sx 4] n n5 "" g MN5 [sx 5] n VGND [h 5] g MNC1 [sx 6] n ckb [h 6]]
set yPc [cy VPWR [h 1]]; set yNc [cy VGND [h 1]]
foreach x [list [h 1] [h 5]] { nw::to_rail $x $yPc VPWR }
foreach x [list [h -1] [h 1] [h 5]] { nw::to_rail $x $yNc VGND }

# --------------------------------------------------------- upper row --
set pU 3.17; set nU 4.785
ss $pU $W [list n t [h -1] g MP9 [sx 0] n p9 "" g MP10 [sx 1] n VPWR [h 1] g MP11 [sx 2] n p11 "" g MP12 [sx 3] \
               n s [h 3] g MP8 [sx 4] n p7 "" g MP7 [sx 5] n VPWR [h 5] g MPQA [sx 6] n Q [h 6] g MPQB [sx 7] \
               n VPWR [h 7] g MPR [sx 8] n rst [h 8]]
ss $nU $W [list n VGND [h -1] g MN10 [sx 0] n t [h 0] g MN9 [sx 1] n VGND [h 1] g MN7 [sx 2] n n7 "" g MN8 [sx 3] \
               n s [h 3] g MN12 [sx 4] n n11 "" g MN11 [sx 5] n VGND [h 5] g MNQA [sx 6] n Q [h 6] g MNQB [sx 7] \
               n VGND [h 7] g MNR [sx 8] n rst [h 8]]
set yPcU [cy VPWR [h 1]]; set yNcU [cy VGND [h 1]]
foreach x [list [h 1] [h 5] [h 7]] { nw::to_rail $x $yPcU VPWR }
foreach x [list [h -1] [h 1] [h 5] [h 7]] { nw::to_rail $x $yNcU VGND }

# ------------------------------------------------ gate lines and pads --
# lower channel: one pad row at y 1.19, two (1.0 nFET, 1.53 pFET) in the
# clock columns 3 and 4
proc seg {x y1 y2} { nw::paint poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
set yL 1.19; set yLn 1.0; set yLp 1.53
seg [sx 0] [expr {$nL+$W}] $pL
seg [sx 5] [expr {$nL+$W}] $pL
foreach k {0 3 4 5} { seg [sx $k] [expr {$pL+$W}] $pU }
foreach k {0 3 4} { seg [sx $k] [expr {$pU+$W}] $nU }
pad $yL MP3 MN3
set xd [pad $yL MP1 MN1]
pad $yLp MP2; pad $yLn MN2
pad $yLp MP6; pad $yLn MN6
set xclk [pad $yL MPC1 MNC1]
# upper channel: rows 3.91 (pFET) and 4.44 (nFET)
set yUp 3.91; set yUn 4.44
nw::pcont [sx 0] $yUp h v
pad $yUn MP10 MN9
pad $yUp MP11; pad $yUn MN7
pad $yUp MP7; pad $yUn MN11
pad $yUn MPQA MNQA; pad $yUn MPQB MNQB
set xrb [pad 4.25 MPR MNR]

# ---------------------------------------------------------- routing --
# lower row, met2 tracks: a 0.51, ckb 1.0 and yPc, CLK 1.53, b yPc
# a: P and N contacts joined on met1 up its column, met2 to the NOR gate
route 0.51 [list [sx 1] $yL [h 3] 0.51]
nw::mcon [h 3] $yPc v
nw::m1 [list [h 3] 0.51 [h 3] $yPc]
# CLK: the column-3 line's pFET pad and the column-4 nFET pad on li1
# (through column 3.5, which a crosses on met1), met2 to the inverter's gate
nw::li [list [sx 3] $yLp [h 3] $yLp [h 3] $yLn [sx 4] $yLn]
route $yLp [list [sx 3] $yLp [sx 6] $yL]
vli [sx 6] $yL 0.85
# ckb: inverter output to the column-3 nFET pad (1.0) and the column-4 line (yPc)
vli [h 6] $yNc $yPc
route $yLn [list [sx 3] $yLn [h 6] $yLn]
route $yPc [list [sx 4] $yLp [h 6] $yPc]
# b: P (x 0.69) and N (x 1.61) outputs, up to the upper row at x 3.45
route $yPc [list [h -1] $yPc [h 0] $yNc [h 2] $yPc]
vli [h 2] $yPc $yUn
nw::li [list [h 2] $yUn [sx 2] $yUn]
# upper row: rst 3.39 (yPcU), b 3.91, t 4.93, s 4.44
route $yPcU [list [sx 0] $yUp [h 8] $yPcU]
vli [h 8] $yPcU $yNcU
route $yUp [list [h 2] $yUp [sx 5] $yUp]
vli [h 3] $yPcU $yNcU
vli [h 6] $yPcU $yNcU
# t: pFET output (x 0.69) over the top of column 0's pad, nFET output
# (x 1.61) down to column 2's pFET pad
nw::li [list [h -1] $yPcU [h -1] 4.33 [h 0] 4.33]
nw::li [list [h 0] $yNcU [h 0] $yUp [sx 2] $yUp]

# ---------------------------------------------------- retention part --
# upper row: bqb-MNS2-s-MNR1-y-MNR2-t-MNS1-bq, tail y-MNR3-VGND
ss $nU $W [list n bqb 9.53 g MNS2 9.875 n s 10.09 g MNR1 10.305 n y 10.52 g MNR2 10.735 n t 10.95 g MNS1 11.165 n bq 11.51]
ss $nU $W [list n y 12.07 g MNR3 12.285 n VGND 12.5]
nw::to_rail 12.5 $yNcU VGND
foreach {d y} {MNR1 3.5 MNR2 4.0 MNS2 3.0 MNS1 3.0 MNR3 3.57} {
    lassign $::G($d) x
    seg $x $y $nU
    nw::pcont $x $y v v
}
nw::li [list 9.875 3.0 11.165 3.0]
route 4.44 [list [sx 1] $yUn [h 3] 4.44 [sx 6] $yUn [sx 7] $yUn 10.09 $yNcU]
route 4.93 [list [h 0] 4.93 [sx 5] $yUn 10.95 $yNcU]
# y: the chain's middle to the tail on met1
vli 10.52 $yNcU 4.55; vli 12.07 $yNcU 4.55
nw::mcon 10.52 4.55 v; nw::mcon 12.07 4.55 v
nw::m1 [list 10.52 4.55 12.07 4.55]
# bqb: chain end to MNR2's gate (y 4.0), down to the island
nw::li [list 9.53 $yNcU 9.53 4.0 10.735 4.0]
nw::li [list 9.53 4.0 9.53 2.3 10.465 2.3 10.465 1.9]
# bq: chain end to MNR1's gate (y 3.5), down to the balloon pull-down
nw::li [list 11.51 $yNcU 11.51 3.5 10.305 3.5]
nw::li [list 11.51 3.5 11.51 1.0 11.705 1.0]

# lower row: island (VPWRA) 1.45 from the master's last pFET, tap at its
# left; MPB1 (VPWRA-bq, gate bqb) butting the tap, MPB2 (bqb-VPWRA, gate bq)
set ib 0.815
lassign [nw::island 8.725 0.635 11.22 1.475 left 0.41 [list $ib [expr {$ib+0.42}]]] xtap t1 t2 xsplit
nw::paint pdiff $xsplit $ib 9.475 [expr {$ib+0.42}]
ss $ib 0.42 [list n VPWRA 9.475 g MPB1 9.69 n bq 9.905]
ss $ib 0.42 [list n bqb 10.465 g MPB2 10.68 n VPWRA 10.895]
# balloon pull-downs right of the island (0.34 from its n-well)
ss $nL $W [list n bq 11.705 g MNB1 11.92 n VGND 12.135 g MNB2 12.35 n bqb 12.565]
nw::to_rail 12.135 $yNc VGND
# VPWRA: tap and sources on met1 at y 1.0, via1 to the met2 pin (track 22)
nw::mcon $xtap 1.0; nw::mcon 9.475 1.0; nw::mcon 10.895 1.0
nw::m1 [list $xtap 1.0 10.895 1.0] 0.23
set xva [nw::supply_pin VPWRA 22 power]
nw::via1 $xva 1.0 h
# MPB1 gate (bqb): contact above the strip, jogged left off the bq column
nw::paint poly 9.615 [expr {$ib+0.42}] 9.765 1.695
nw::pcont 9.54 1.56 h v
# MPB2 gate (bq): contact below the strip
pad 0.49 MPB2
# bq: island contact down to y 0.49, over MPB2's contact to the pull-down,
# up to MNB2's contact at y 1.0
vli 9.905 [cy bq 9.905] 0.49
nw::li [list 9.905 0.49 11.705 0.49]
vli 11.705 [cy bq 11.705] 1.0
seg 12.35 [expr {$nL+$W}] 1.0
nw::pcont 12.35 1.0 v v
nw::li [list 11.705 1.0 12.35 1.0]
# bqb: island contact up to met1 at y 1.9 to MPB1's and MNB1's contacts and
# the pull-down's output
seg 11.92 [expr {$nL+$W}] 1.53
nw::pcont 11.92 1.53 h v
vli 10.465 [cy bqb 10.465] 1.9
nw::mcon 10.465 1.9; nw::mcon 9.54 1.56 v; nw::mcon 11.92 1.53 v; nw::mcon 12.565 0.5 h
nw::m1 [list 9.54 1.56 9.54 1.9] 0.23
nw::m1 [list 9.54 1.9 12.565 1.9 12.565 0.5]
nw::m1 [list 11.92 1.53 11.92 1.9]

# ---------------------------------------------------------------- pins --
nw::pin CLK input [expr {$xclk-0.085}] 0.765 [expr {$xclk+0.085}] [expr {$yL+0.165}]
nw::pin D input [expr {$xd-0.085}] [expr {$yL-0.165}] [expr {$xd+0.085}] [expr {$yL+0.165}]
nw::pin RESET_B input [expr {$xrb-0.085}] 4.085 [expr {$xrb+0.085}] 4.415
nw::pin Q output [expr {[h 6]-0.085}] 3.6 [expr {[h 6]+0.085}] 4.3
nw::pin SAVE input 9.79 2.915 9.975 3.655
nw::pin RESTORE input 12.105 3.405 12.37 3.735
nw::cell_end
