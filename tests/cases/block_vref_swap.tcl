# Damage for the block LVS: a copy of a routed block netlist in which two
# newswing instances on different V_REF nets have their V_REF nets swapped
# (the layout is unchanged, so LVS must find the two nets differ).
#   tclsh tests/cases/block_vref_swap.tcl IN.v OUT.v
lassign $argv in out
if {$out eq ""} { puts stderr "usage: tclsh block_vref_swap.tcl IN.v OUT.v"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
# instance statements with .V_REF(net): the first one, then the first on another net
set first ""; set second ""
foreach {m a net} [regexp -all -inline -indices {\.V_REF\s*\(\s*([^\s)]+)\s*\)} $t] {
    set n [string range $t {*}$net]
    if {$first eq ""} { set first [list $net $n]; continue }
    if {$n ne [lindex $first 1]} { set second [list $net $n]; break }
}
if {$second eq ""} { puts stderr "block_vref_swap: fewer than two V_REF nets in $in"; exit 2 }
lassign $first r1 n1; lassign $second r2 n2
# replace the later one first so the earlier indices stay valid
set t [string replace $t {*}$r2 $n1]
set t [string replace $t {*}$r1 $n2]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "block_vref_swap: V_REF nets $n1 and $n2 swapped on two instances ($out)"
