# Abutment array, in parts that run in parallel (each its own Magic run, GDS
# and KLayout run).  Magic DRC drc(full) of a part; writes
# build/drc/abut_<part>.gds (top cell abut_<part>) for the KLayout deck and
# build/drc/abut_<part>.magic.rpt.
#
# ABUT_PART (environment) says which part:
#   pairs K N  every cell against every cell (itself included): for each
#              unordered pair {a,b} the chains  a b a~  and  a~ b~ a  (x~ =
#              mirrored, MY), which put every edge of a against every edge of
#              b: a.right|b.left, b.right|a.right, a.left|b.right,
#              b.left|a.left.  Horizontal abutment is mirror-symmetric, so
#              flipped (MX) rows add nothing there; rows are still stacked
#              directly, every other one flipped, so the cells also meet
#              across the shared VGND rails.  Part K of N takes every N-th
#              pair.
#   hd K N     every cell against sky130_fd_sc_hd logic neighbours chosen for
#              their edges (HD below: NPC at the edge, psdm from 1.35 to
#              2.53, the tap), on both sides, in both rows of the double row,
#              in all four orientations (R0, MY, MX, R180): one double row per
#              cell and orientation,  [h1 T h1] c [h2 T h2] c ... c [h1 T h1],
#              the hd cell h in both rows (lower R0, upper MX), so that c has
#              h's right edge on its left and the next h's left edge on its
#              right.  The hd cells are instances of the kit's layouts, never
#              copies.  Part K of N takes every N-th cell.
#   vert       each cell upside down (MX) with itself, then the next cell,
#              directly above it across the shared VGND rail; and every cell
#              (R0, then mirrored) in one double row between full rows of hd
#              logic cells across the VGND rails below and above.
# Every run of our cells without a tap is at most SEG um long (a tap pair
# starts and ends each), which keeps every diffusion within the 15 um
# latch-up reach of a tap (LU.2/LU.3); a chain that does not fit is broken
# with the cell before the break repeated after it, so no adjacency is lost.
# Environment: NW_ROOT, NW_BUILD, CELLS (list), ABUT_PART.
source $env(NW_ROOT)/checks/lib.tcl
set HD {inv_1 nand2_1 buf_1 dfxtp_1 clkbuf_1 conb_1 tapvpwrvgnd_1}
set SEG 26.0
set TAP sky130_fd_sc_hd__tapvpwrvgnd_1

# width (um) of an hd cell from its kit layout
proc hdwidth {c} {
    set fh [open [chk::env PDK_ROOT]/[chk::env PDK]/libs.ref/sky130_fd_sc_hd/mag/$c.mag]; set t [read $fh]; close $fh
    regexp {magscale (\d+) (\d+)} $t -> m1 m2
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} { chk::fail "$c has no FIXED_BBOX" }
    return [expr {($x2-$x1)*0.01*$m1/$m2}]
}
# orientation of a cell in a flipped (MX) double row
proc flipo {o flip} { return [expr {$flip ? [dict get {R0 MX MY R180 MX R0 R180 MY} $o] : $o}] }
# an hd cell (or the tap) in both rows of the double row at (x, y); returns x after it
proc hdcol {c x y} {
    chk::place $c $x $y R0
    chk::place $c $x [expr {$y+2.72}] MX
    return [expr {$x + $::w($c)}]
}
# A chain of {cell orient} items in the double row at y (flipped rows mirror
# every orientation), taps at both ends and wherever a run would pass SEG;
# returns the x after the last tap.
proc chain {items x y flip {lead 1}} {
    if {$lead} { set x [hdcol $::TAP $x $y] }
    set run 0.0
    set prev ""
    foreach it $items {
        lassign $it c o
        if {$run > 0 && $run + $::w($c) > $::SEG} {
            set x [hdcol $::TAP $x $y]
            set run 0.0
            # the cell before the break again, so its pair with c is kept
            lassign $prev pc po
            chk::place $pc $x $y [flipo $po $flip]
            set x [expr {$x + $::w($pc)}]; set run $::w($pc)
        }
        chk::place $c $x $y [flipo $o $flip]
        set x [expr {$x + $::w($c)}]
        set run [expr {$run + $::w($c)}]
        set prev $it
    }
    return [hdcol $::TAP $x $y]
}
# A full hd row at y (orientation o) from x0 to x1: the hd logic cells in
# turn, taps to fill the rest.
proc hdrow {x0 x1 y o} {
    set x $x0; set i 0
    while {$x < $x1 - 1e-6} {
        set c sky130_fd_sc_hd__[lindex $::HD [expr {$i % [llength $::HD]}]]
        if {$x + $::w($c) > $x1 + 1e-6} { set c $::TAP }
        chk::place $c $x $y $o
        set x [expr {$x + $::w($c)}]
        incr i
    }
}

chk::run {
    set build [chk::env NW_BUILD]
    set cells [chk::env CELLS]
    set part  [chk::env ABUT_PART]
    lassign $part kind K N
    if {$kind ni {pairs hd vert}} { chk::fail "ABUT_PART '$part': expected pairs K N, hd K N or vert" }
    if {$kind ne "vert" && !([string is integer -strict $K] && [string is integer -strict $N] && $K >= 0 && $K < $N)} {
        chk::fail "ABUT_PART '$part': K and N must be integers, 0 <= K < N"
    }
    set name [expr {$kind eq "vert" ? "abut_vert" : "abut_${kind}$K"}]
    addpath [chk::env PDK_ROOT]/[chk::env PDK]/libs.ref/sky130_fd_sc_hd/mag
    addpath $build/mag
    foreach c $cells { if {![file exists $build/mag/$c.mag]} { chk::fail "no layout $build/mag/$c.mag" } }
    file mkdir $build/drc
    load $name -silent
    select top cell; erase *
    foreach c $cells { set ::w($c) [chk::cellwidth $c] }
    foreach h $HD { set ::w(sky130_fd_sc_hd__$h) [hdwidth sky130_fd_sc_hd__$h] }
    set row 0
    set ninst 0
    switch -- $kind {
        pairs {
            # chains of all pairs of this part, packed into rows of ~120 um
            set n [llength $cells]
            set k 0
            set rowitems {}
            set rows {}
            for {set i 0} {$i < $n} {incr i} {
                for {set j $i} {$j < $n} {incr j} {
                    if {$k % $N == $K} {
                        set a [lindex $cells $i]; set b [lindex $cells $j]
                        lappend rowitems [list [list $a R0] [list $b R0] [list $a MY]] \
                                         [list [list $a MY] [list $b MY] [list $a R0]]
                        incr ninst 6
                        if {[llength $rowitems] >= 4} { lappend rows $rowitems; set rowitems {} }
                    }
                    incr k
                }
            }
            if {[llength $rowitems]} { lappend rows $rowitems }
            foreach r $rows {
                set y [expr {$row*5.44}]
                set x 0.0
                set lead 1
                foreach ch $r { set x [chain $ch $x $y [expr {$row % 2}] $lead]; set lead 0 }
                incr row
            }
        }
        hd {
            set i 0
            foreach c $cells {
                if {$i % $N == $K} {
                    foreach o {R0 MY MX R180} {
                        set y [expr {$row*5.44}]
                        set x 0.0
                        set hs [concat $HD [lindex $HD 0]]
                        for {set j 0} {$j < [llength $hs]} {incr j} {
                            set h sky130_fd_sc_hd__[lindex $hs $j]
                            set x [hdcol $h $x $y]
                            set x [hdcol $TAP $x $y]
                            set x [hdcol $h $x $y]
                            if {$j < [llength $hs]-1} {
                                chk::place $c $x $y $o
                                set x [expr {$x + $::w($c)}]
                                incr ninst
                            }
                        }
                        incr row
                    }
                }
                incr i
            }
        }
        vert {
            # each cell upside down (MX) with a cell directly above it (R0),
            # left edges aligned -- itself, then the next cell of the list;
            # the narrower of the two is followed by taps up to the slot's end
            foreach shift {0 1} {
                set y [expr {$row*5.44}]
                set x [hdcol $TAP 0.0 $y]; hdcol $TAP 0.0 [expr {$y+5.44}]
                set n [llength $cells]
                for {set i 0} {$i < $n} {incr i} {
                    set a [lindex $cells $i]; set b [lindex $cells [expr {($i+$shift) % $n}]]
                    chk::place $a $x $y MX
                    chk::place $b $x [expr {$y+5.44}] R0
                    incr ninst 2
                    set ws [expr {max($::w($a),$::w($b))}]
                    foreach c [list $a $b] yy [list $y [expr {$y+5.44}]] {
                        for {set xf [expr {$x+$::w($c)}]} {$xf < $x+$ws-1e-6} {set xf [expr {$xf+0.46}]} { hdcol $TAP $xf $yy }
                    }
                    set x [expr {$x+$ws}]
                    hdcol $TAP $x $y; set x [hdcol $TAP $x [expr {$y+5.44}]]
                }
                incr row 2
            }
            # every cell (R0, then mirrored) in a double row with full rows of
            # hd logic cells across the VGND rails below (MX) and above (R0)
            set y [expr {($row + 1)*5.44}]
            set x [hdcol $TAP 0.0 $y]
            foreach c $cells {
                foreach o {R0 MY} { chk::place $c $x $y $o; set x [expr {$x+$::w($c)}]; incr ninst }
                set x [hdcol $TAP $x $y]
            }
            hdrow 0.0 $x [expr {$y-2.72}] MX
            hdrow 0.0 $x [expr {$y+5.44}] R0
            incr row 3
        }
    }
    select top cell
    # subcells are written as they are: no hierarchical interaction shapes
    # of Magic's own in the array (a block is assembled the same way)
    cif *hier write disable
    cif *array write disable
    gds write $build/drc/$name.gds
    set nerr [chk::magic_drc $build/drc/$name.magic.rpt]
    puts "magic drc $name ([llength $cells] cells, $ninst placements, $row double rows): $nerr errors"
    if {$nerr > 0} { puts stderr "newswing: Magic DRC: $nerr errors in the abutment array part $name (see $build/drc/$name.magic.rpt)"; exit 1 }
}
