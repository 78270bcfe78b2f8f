# Magic DRC, drc(full) style, of one cell placed between sky130_fd_sc_hd tap
# cells in two rows (the upper one mirrored), as the cell sits in a block.
# Writes build/drc/<cell>.tapped.gds (for the KLayout deck) and
# build/drc/<cell>.magic.rpt; exits 1 when there are errors.
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set cell  [chk::env CELL]
    set build [chk::env NW_BUILD]
    set tap   sky130_fd_sc_hd__tapvpwrvgnd_1
    addpath [chk::env PDK_ROOT]/[chk::env PDK]/libs.ref/sky130_fd_sc_hd/mag
    addpath $build/mag
    if {![file exists $build/mag/$cell.mag]} { chk::fail "no layout $build/mag/$cell.mag (build the cell first)" }
    file mkdir $build/drc
    set top ${cell}__tapped
    load $top -silent
    select top cell; erase *
    set w [chk::cellwidth $cell]
    foreach x [list 0 [expr {0.46+$w}]] {
        chk::place $tap $x 0 R0
        chk::place $tap $x 2.72 MX
    }
    chk::place $cell 0.46 0 R0
    select top cell
    gds write $build/drc/$top.gds
    set n [chk::magic_drc $build/drc/$cell.magic.rpt]
    puts "magic drc $cell: $n errors"
    if {$n > 0} { puts stderr "newswing: Magic DRC: $n errors in $cell (see $build/drc/$cell.magic.rpt)"; exit 1 }
}
