# Did every newswing instance survive the flow?  Compares the netlist given
# to the flow with the routed one: every newswing instance (a master that is
# a cell of the library) still there, same master, same V_REF net; no
# newswing instance the flow added.
#   tclsh blocks/flow/survive.tcl BEFORE.v AFTER.v      exits 1 on any difference
# a Tcl error in this script is "could not check" (exit 2), never a finding
if {![info exists ::nw_guarded]} {
    set ::nw_guarded 1
    if {[catch {source [info script]} e]} { puts stderr "survive: internal error: $e"; exit 2 }
    exit 0
}
set root [expr {[info exists env(NW_ROOT)] ? $env(NW_ROOT) : [file normalize [file join [file dirname [info script]] .. ..]]}]
source [file join [file dirname [info script]] netlib.tcl]
if {$argc != 2} { puts stderr "usage: tclsh survive.tcl BEFORE.v AFTER.v"; exit 2 }
foreach f $argv { if {![file readable $f]} { puts stderr "survive: cannot read $f"; exit 2 } }
set cells [nl::cells $root]
proc nwinsts {file} {
    global cells
    set d [dict create]
    foreach i [dict get [nl::read_verilog $file] insts] {
        lassign $i n m conns
        if {$m ni $cells} continue
        dict set d $n [list $m [expr {[dict exists $conns V_REF] ? [dict get $conns V_REF] : ""}]]
    }
    return $d
}
lassign $argv before after
set a [nwinsts $before]; set b [nwinsts $after]
set err 0
dict for {n v} $a {
    lassign $v m vr
    if {![dict exists $b $n]} { puts "survive: ERROR: $n ($m) is gone"; incr err; continue }
    lassign [dict get $b $n] m2 vr2
    if {$m2 ne $m} { puts "survive: ERROR: $n is $m2, was $m"; incr err }
    if {$vr2 ne $vr} { puts "survive: ERROR: $n V_REF on '$vr2', was on '$vr'"; incr err }
}
dict for {n v} $b { if {![dict exists $a $n]} { puts "survive: ERROR: $n ([lindex $v 0]) was added by the flow"; incr err } }
puts "survive: [dict size $a] newswing instances before, [dict size $b] after, $err differences"
exit [expr {$err ? 1 : 0}]
