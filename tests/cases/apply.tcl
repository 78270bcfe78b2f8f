# Make a damaged copy of a built cell: load build/mag/<CELL>.mag, run the
# case's `damage` proc (tests/cases/<CASE>.tcl), save the result as
# $DAMAGED/mag/<CELL>.mag; or, if the case has an `edit_text` proc, pass
# the .mag text through it.  Every edit checks first that there is something
# to damage, so a case that no longer fits its cell fails loudly.
# Environment: NW_ROOT, NW_BUILD (the clean build), CASE, CELL, DAMAGED.
source $env(NW_ROOT)/checks/lib.tcl
proc um {v} { return ${v}um }
# erase `layer` inside the box; the box must hold some of it
proc cut {layer x1 y1 x2 y2} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set found [llength [lindex [what -list] 0]]
    select clear
    if {!$found} { chk::fail "damage $::env(CASE): no $layer at $x1,$y1 $x2,$y2 in $::env(CELL)" }
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}
proc add {layer x1 y1 x2 y2} { magic::box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
chk::run {
    set case [chk::env CASE]; set cell [chk::env CELL]; set out [chk::env DAMAGED]
    source $env(NW_ROOT)/tests/cases/$case.tcl
    file mkdir $out/mag
    if {[info procs edit_text] ne ""} {
        # a text edit of the saved layout
        set fh [open [chk::env NW_BUILD]/mag/$cell.mag]; set orig [read $fh]; close $fh
        set txt [edit_text $orig]
        if {$txt eq $orig} { chk::fail "damage $case changed nothing in $cell" }
        set fh [open $out/mag/$cell.mag w]; puts -nonewline $fh $txt; close $fh
    } else {
        # work on a copy: with parallel checks, other Magic processes hold
        # the build's .mag open (and Magic's file lock makes it read-only)
        file copy -force [chk::env NW_BUILD]/mag/$cell.mag $out/mag/$cell.mag
        cd $out/mag
        load $cell -silent
        select top cell
        damage
        # keep the implant hints of the original (Magic's save drops them)
        save $cell
        set fh [open [chk::env NW_BUILD]/mag/$cell.mag]; set orig [read $fh]; close $fh
        set fh [open $out/mag/$cell.mag]; set txt [read $fh]; close $fh
        foreach k {MASKHINTS_NSDM MASKHINTS_PSDM} {
            if {[regexp -line "^string $k .*\$" $orig line]} { regsub -line "^string $k\\s*\$" $txt $line txt }
        }
        set fh [open $out/mag/$cell.mag w]; puts -nonewline $fh $txt; close $fh
    }
}
