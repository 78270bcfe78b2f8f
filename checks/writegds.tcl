# Write build/gds/<cell>.gds from build/mag/<cell>.mag (for a layout edited
# after it was built, e.g. a damaged copy).  Environment: NW_BUILD, CELL.
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set cell [chk::env CELL]; set build [chk::env NW_BUILD]
    if {![file exists $build/mag/$cell.mag]} { chk::fail "no layout $build/mag/$cell.mag" }
    file mkdir $build/gds
    cd $build/mag
    load $cell -silent
    select top cell
    gds write $build/gds/$cell.gds
}
