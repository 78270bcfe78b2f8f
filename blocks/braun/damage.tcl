# The damaged copy of the Braun tests: a[1] and a[2] swapped inside the
# block's extracted netlist (braun::swap_a12 in blocks/braun/style.tcl).
#   tclsh blocks/braun/damage.tcl TOP IN.spice OUT.spice
source [file join [file dirname [file normalize [info script]]] style.tcl]
lassign $argv top in out
if {$out eq "" || ![file exists $in]} { puts stderr "usage: tclsh blocks/braun/damage.tcl TOP IN.spice OUT.spice"; exit 2 }
set txt [braun::slurp $in]
if {![regexp "\\n\\.subckt\\s+$top\\s" "\n$txt"]} { puts stderr "braun damage: no .subckt $top in $in"; exit 2 }
set d [braun::swap_a12 $txt $top]
if {$d eq $txt} { puts stderr "braun damage: nothing swapped in $in"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $d; close $fh
puts "braun damage: a\[1\] and a\[2\] swapped inside $top -> $out"
