# Damaged Liberty: every internal_power table of cell CELL's outputs
# doubled; checks/libpower.tcl must find OpenSTA's power off the simulated
# energy.
#   tclsh tests/cases/lib_power_doubled.tcl IN.lib OUT.lib CELL
lassign $argv in out cell
set fh [open $in]; set txt [read $fh]; close $fh
set c [string first "cell ($cell) \{" $txt]
if {$c < 0} { puts stderr "newswing: lib_power_doubled: no cell $cell in $in"; exit 2 }
set next [string first "\n  cell (" $txt [expr {$c+1}]]
if {$next < 0} { set next [string length $txt] }
set body [string range $txt $c [expr {$next - 1}]]
set n 0; set pos 0; set new ""
while {[regexp -indices -start $pos {internal_power \(\) \{\s*related_pin[^\}]*?(rise_power|fall_power)} $body m]} {
    # from this output group's first table to the group's end
    set g [lindex $m 0]
    set ge [string first "\n      \}" $body $g]
    set grp [string range $body $g $ge]
    set dbl [regsub -all {(-?\d+\.\d{6})} $grp {[format %.6f [expr {\1 * 2.0}]]}]
    append new [string range $body $pos [expr {$g - 1}]] [subst -nobackslashes -novariables $dbl]
    set pos [expr {$ge + 1}]
    incr n
}
append new [string range $body $pos end]
if {!$n} { puts stderr "newswing: lib_power_doubled: no output internal_power in $cell"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [string replace $txt $c [expr {$next - 1}] $new]; close $fh
puts "lib_power_doubled: $n internal_power groups of $cell doubled"
