# Build one cell: source the template, read the cell's hand-written
# schematic (its devices, sizes and pins), run the cell's layout script, save
# build/mag/<cell>.mag and write build/gds/<cell>.gds and build/lef/<cell>.lef.
# Environment: NW_ROOT, NW_BUILD, CELL.
source $env(NW_ROOT)/checks/lib.tcl
source $env(NW_ROOT)/tech/template.tcl
chk::run {
    set cell  [chk::env CELL]
    set root  [chk::env NW_ROOT]
    set build [chk::env NW_BUILD]
    set src [chk::env NW_CELLSRC $root/cells/$cell.tcl]
    set sch [chk::env NW_SCHEM $root/schematics/$cell.spice]
    if {![file exists $src]} { chk::fail "no cell $cell: $src does not exist" }
    nw::read_schematic $sch $cell
    source $src
    nw::check_ports
    nw::save_mag $build
    nw::write_gds_lef $build $cell
}
