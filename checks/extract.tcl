# Magic extraction of one cell: build/ext/<cell>.lvs.spice (devices only, for
# netgen) and build/ext/<cell>.pex.spice (with every parasitic capacitance,
# ext2spice cthresh 0, for ngspice), its capacitors in a fixed order.
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set cell  [chk::env CELL]
    set build [chk::env NW_BUILD]
    set mag   [chk::env NW_MAGDIR $build/mag]
    if {![file exists $mag/$cell.mag]} { chk::fail "no layout $mag/$cell.mag" }
    set out $build/ext/$cell
    file mkdir $out
    cd $out
    addpath $mag
    load $cell -silent
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o $build/ext/$cell.lvs.spice
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $out -o $build/ext/$cell.pex.spice
    chk::canonical_caps $build/ext/$cell.pex.spice
}
