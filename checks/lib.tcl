# Shared helpers of the Magic check scripts: start-up, placement, DRC count.
# Parameters come from the environment (set by the Makefile):
#   NW_ROOT   project root      NW_BUILD  build folder
#   CELL      the cell          PDK_ROOT, PDK  the kit
namespace eval chk {}
proc chk::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    puts stderr "newswing: environment variable $name is not set"
    exit 2
}
namespace eval chk {}
proc chk::fail {msg} { puts stderr "newswing: $msg"; exit 1 }

# Run body; any Tcl error ends Magic with exit status 1 and the message.
proc chk::run {body} {
    if {[catch {uplevel 1 $body} e]} {
        puts stderr "newswing: $e"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

# Place an instance of cell c with its lower-left corner at (x,y) um.
# orient: R0, MX (upside down), MY (mirrored left-right), R180.
proc chk::place {c x y orient} {
    magic::box values ${x}um ${y}um ${x}um ${y}um
    switch -- $orient {
        R0   { getcell $c }
        MX   { getcell $c v }
        MY   { getcell $c h }
        R180 { getcell $c 180 }
        default { chk::fail "bad orientation $orient" }
    }
}

# Width of a cell in um from its FIXED_BBOX
proc chk::cellwidth {c} {
    set fh [open [chk::env NW_BUILD]/mag/$c.mag]; set t [read $fh]; close $fh
    regexp {magscale (\d+) (\d+)} $t -> m1 m2
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} { chk::fail "$c has no FIXED_BBOX" }
    return [expr {($x2-$x1)*0.01*$m1/$m2}]
}

# Full-style Magic DRC of the loaded top cell; writes a report, returns count.
proc chk::magic_drc {report} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set fh [open $report w]
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts $fh "[llength $boxes]\t$why"
        foreach b [lrange $boxes 0 4] {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v*[cellscale]}]] }
            puts $fh "\t$um"
        }
    }
    puts $fh "total $n"
    close $fh
    return $n
}
# um per internal unit of the current edit cell
proc chk::cellscale {} {
    return [expr {[lindex [magic::tech lambda] 0]*0.01/[lindex [magic::tech lambda] 1]}]
}

# Magic writes a cell's coupling capacitances in an order that changes from
# run to run (hash order): the same netlist, ordered differently, moves
# ngspice's results in the fourth digit, and the Liberty would differ from
# one rebuild to the next.  Rewrite a SPICE netlist with its capacitor lines
# sorted by their two nodes (each pair in name order) and numbered again.
proc chk::canonical_caps {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set out {}; set caps {}; set k 0
    foreach line [concat [split [string trimright $txt \n] \n] [list ""]] {
        set w [regexp -all -inline {\S+} $line]
        if {[regexp {^C\d+$} [lindex $w 0]] && [llength $w] == 4} {
            lassign [lsort [lrange $w 1 2]] a b
            lappend caps [list $a $b [lindex $w 3]]
            continue
        }
        # a run of capacitor lines ends: put it back sorted, in place
        foreach c [lsort -index 0 [lsort -index 1 $caps]] { lappend out "C$k [join $c { }]"; incr k }
        set caps {}
        lappend out $line
    }
    set fh [open $file.tmp w]; puts -nonewline $fh [join $out \n]; close $fh
    file rename -force $file.tmp $file
}
