# V_REF hook-up and generator load check of a structural netlist.
#
#   tclsh blocks/flow/vrefload.tcl [-port-driver] NETLIST.v
#
# Every newswing instance with a V_REF input must have it connected to a net
# driven by exactly one V_REF generator (a cell whose V_REF pin is an OUTPUT)
# -- or, with -port-driver, by a block input port instead --; the net may
# reach only V_REF pins (and block output ports); the clamp gates on it (the
# devices whose gate is V_REF in each load's schematic, $NW_BUILD/sch/<cell>.spice)
# must not exceed the generator's stated load ("serves at most N clamp gates"
# in its schematic).  One line per V_REF net; exits 1 on any error, 2 on bad input.
# a Tcl error in this script is "could not check" (exit 2), never a finding
if {![info exists ::nw_guarded]} {
    set ::nw_guarded 1
    if {[catch {source [info script]} e]} { puts stderr "vrefload: internal error: $e"; exit 2 }
    exit 0
}
set root [expr {[info exists env(NW_ROOT)] ? $env(NW_ROOT) : [file normalize [file join [file dirname [info script]] .. ..]]}]
source [file join [file dirname [info script]] .. flow netlib.tcl]
set portdrv 0
if {[lindex $argv 0] eq "-port-driver"} { set portdrv 1; set argv [lrange $argv 1 end] }
if {[llength $argv] != 1} { puts stderr "usage: tclsh vrefload.tcl \[-port-driver\] NETLIST.v"; exit 2 }
set vfile [lindex $argv 0]
set build [expr {[info exists env(NW_BUILD)] ? $env(NW_BUILD) : "$root/build"}]
if {![file readable $vfile]} { puts stderr "vrefload: cannot read $vfile"; exit 2 }

set errors 0
proc err {msg} { global errors; incr errors; puts "vrefload: ERROR: $msg" }

# per newswing cell: V_REF direction, clamp gates, limit
set cellinfo [dict create]
foreach c [nl::cells $root] {
    set lef $build/lef/$c.lef
    set sch $build/sch/$c.spice
    foreach f [list $lef $sch] { if {![file readable $f]} { puts stderr "vrefload: missing $f (make views)"; exit 2 } }
    set dir ""
    foreach p [nl::lef_pins $lef] { lassign $p n d u; if {$n eq "V_REF"} { set dir $d } }
    if {$dir eq ""} continue
    if {$dir eq "OUTPUT"} {
        dict set cellinfo $c [list gen [nl::vref_limit $sch]]
    } else {
        dict set cellinfo $c [list load [nl::clamp_gates $sch $c]]
    }
}

set nl [nl::read_verilog $vfile]
set portdir [dict create]
foreach p [dict get $nl ports] { dict set portdir [lindex $p 0] [lindex $p 1] }
# net -> {drivers loads gates others}
set nets [dict create]
proc netadd {net key val} {
    global nets
    if {![dict exists $nets $net]} { dict set nets $net [dict create drivers {} loads {} gates 0 others {}] }
    dict with nets $net { lappend $key $val }
}
set nv 0
foreach i [dict get $nl insts] {
    lassign $i iname m conns
    set vnet ""
    if {[dict exists $conns V_REF]} { set vnet [dict get $conns V_REF] }
    if {[dict exists $cellinfo $m]} {
        lassign [dict get $cellinfo $m] kind num
        if {$vnet eq ""} { err "$iname ($m): V_REF not connected"; continue }
        incr nv
        if {$kind eq "gen"} {
            netadd $vnet drivers [list $iname $m $num]
        } else {
            netadd $vnet loads "$iname"
            dict with nets $vnet { incr gates $num }
        }
    }
}
# any other pin on a V_REF net
foreach i [dict get $nl insts] {
    lassign $i iname m conns
    foreach {p n} $conns {
        if {![dict exists $nets $n]} continue
        if {$p eq "V_REF" && [dict exists $cellinfo $m]} continue
        netadd $n others "$iname/$p"
    }
}
foreach n [dict keys $nets] {
    # a block input port drives the net; a block output port only observes it
    if {[dict exists $portdir $n] && [dict get $portdir $n] eq "input"} { netadd $n drivers [list port $n 0] }
}
set total 0
foreach n [lsort -dictionary [dict keys $nets]] {
    set d [dict get $nets $n]
    set drv [dict get $d drivers]; set g [dict get $d gates]; incr total $g
    set loads [llength [dict get $d loads]]
    if {[llength [dict get $d others]]} { err "V_REF net $n reaches pins that are not V_REF: [lrange [dict get $d others] 0 5]" }
    if {[llength $drv] != 1} {
        err "V_REF net $n has [llength $drv] drivers ([join [lmap x $drv {lindex $x 0}] {, }]): one V_REF generator per net"
        continue
    }
    lassign [lindex $drv 0] di dm lim
    if {$di eq "port"} {
        if {!$portdrv} { err "V_REF net $n is driven by block port $n, not by a V_REF generator" }
        puts [format "vrefload: %-4s %-12s from port %-16s %3d loads %4d clamp gates" \
            [expr {$portdrv ? "ok" : "BAD"}] $n $n $loads $g]
        continue
    }
    set ok [expr {$g <= $lim}]
    if {!$ok} { err "V_REF net $n: $g clamp gates on $di ($dm), which serves at most $lim" }
    if {!$loads} { puts "vrefload: note: V_REF net $n of $di ($dm) has no load" }
    puts [format "vrefload: %-4s %-12s from %-14s (%s) %3d loads %4d / %d clamp gates" \
        [expr {$ok ? "ok" : "BAD"}] $n $di $dm $loads $g $lim]
}
if {!$nv} { puts "vrefload: note: no newswing instance with a V_REF pin in $vfile" }
puts "vrefload: [dict size $nets] V_REF nets, $nv V_REF pins, $total clamp gates, $errors errors"
exit [expr {$errors ? 1 : 0}]
