# Abutment array: every cell abuts every cell (itself included) on both
# sides, each of the two facing each other in both left-right orientations,
# with a pair of hd tap cells between neighbouring pairs; rows are stacked
# directly on top of each other, every other row upside down (MX), so cells
# also abut across the shared VGND rails; each cell, upside down, has
# itself and then the next cell directly above it; and all cells sit in a
# double row between full rows of hd cells.  Magic DRC drc(full) of the whole
# array; writes build/drc/abut.gds for the KLayout deck and
# build/drc/abut.magic.rpt.  Environment: NW_ROOT, NW_BUILD, CELLS (list).
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set build [chk::env NW_BUILD]
    set cells [chk::env CELLS]
    set tap   sky130_fd_sc_hd__tapvpwrvgnd_1
    addpath [chk::env PDK_ROOT]/[chk::env PDK]/libs.ref/sky130_fd_sc_hd/mag
    addpath $build/mag
    foreach c $cells { if {![file exists $build/mag/$c.mag]} { chk::fail "no layout $build/mag/$c.mag" } }
    file mkdir $build/drc
    load abut -silent
    select top cell; erase *
    foreach c $cells { set w($c) [chk::cellwidth $c] }
    set row 0
    foreach a $cells {
        foreach b $cells {
            set y [expr {$row*5.44}]
            set flip [expr {$row % 2}]
            set x 0.0
            foreach {oa ob} {R0 R0 R0 MY MY R0 MY MY} {
                chk::place $tap $x $y R0; chk::place $tap $x [expr {$y+2.72}] MX
                set x [expr {$x+0.46}]
                foreach c [list $a $b] o [list $oa $ob] {
                    if {$flip} { set o [dict get {R0 MX MY R180} $o] }
                    chk::place $c $x $y $o
                    set x [expr {$x+$w($c)}]
                }
            }
            chk::place $tap $x $y R0; chk::place $tap $x [expr {$y+2.72}] MX
            incr row
        }
    }
    # vertical: each cell upside down (MX) with a cell directly above it
    # (R0) sharing the VGND rail, left edges aligned -- itself, then the
    # next cell of the list -- as alternating double rows put them
    foreach shift {0 1} {
        set y [expr {$row*5.44}]
        if {$row % 2} { incr row; set y [expr {$row*5.44}] }
        set x 0.0
        set n [llength $cells]
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $cells $i]; set b [lindex $cells [expr {($i+$shift) % $n}]]
            foreach yy [list $y [expr {$y+5.44}]] {
                chk::place $tap $x $yy R0; chk::place $tap $x [expr {$yy+2.72}] MX
            }
            set x [expr {$x+0.46}]
            chk::place $a $x $y MX
            chk::place $b $x [expr {$y+5.44}] R0
            # the narrower of the two is followed by tap cells up to the
            # slot's end, so no row has a gap
            set ws [expr {max($w($a),$w($b))}]
            foreach c [list $a $b] yy [list $y [expr {$y+5.44}]] {
                for {set xf [expr {$x+$w($c)}]} {$xf < $x+$ws-1e-6} {set xf [expr {$xf+0.46}]} {
                    chk::place $tap $xf $yy R0; chk::place $tap $xf [expr {$yy+2.72}] MX
                }
            }
            set x [expr {$x+$ws}]
        }
        foreach yy [list $y [expr {$y+5.44}]] { chk::place $tap $x $yy R0; chk::place $tap $x [expr {$yy+2.72}] MX }
        incr row 2
    }
    # every cell (R0, then mirrored) in a double row with full rows of hd
    # cells (tap cells, 0.46 wide, so their li1 rails run the full width)
    # across the VGND rails below and above
    set y [expr {($row + 1)*5.44}]
    set x 0.0
    chk::place $tap $x $y R0; chk::place $tap $x [expr {$y+2.72}] MX
    set x 0.46
    foreach c $cells {
        foreach o {R0 MY} { chk::place $c $x $y $o; set x [expr {$x+$w($c)}] }
        # taps between the cells keep every diffusion within latch-up reach
        chk::place $tap $x $y R0; chk::place $tap $x [expr {$y+2.72}] MX
        set x [expr {$x+0.46}]
    }
    set xe $x
    for {set x 0.0} {$x < $xe-1e-6} {set x [expr {$x+0.46}]} {
        chk::place $tap $x [expr {$y-2.72}] MX
        chk::place $tap $x [expr {$y+5.44}] R0
    }
    select top cell
    # subcells are written as they are: no hierarchical interaction shapes
    # of Magic's own in the array (a block is assembled the same way)
    cif *hier write disable
    cif *array write disable
    gds write $build/drc/abut.gds
    set n [chk::magic_drc $build/drc/abut.magic.rpt]
    puts "magic drc abut ([llength $cells] cells, $row rows): $n errors"
    if {$n > 0} { puts stderr "newswing: Magic DRC: $n errors in the abutment array (see $build/drc/abut.magic.rpt)"; exit 1 }
}
