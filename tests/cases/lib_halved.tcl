# Damaged Liberty: in cell CELL, every value of every delay table
# (cell_rise, cell_fall) is halved, so that whichever table and point
# checks/libarc.tcl draws, it re-simulates a halved delay and must fail.
#   tclsh tests/cases/lib_halved.tcl IN.lib OUT.lib CELL
lassign $argv in out cell
set fh [open $in]; set txt [read $fh]; close $fh
set c [string first "cell ($cell) \{" $txt]
if {$c < 0} { puts stderr "newswing: lib_halved: no cell $cell in $in"; exit 2 }
set next [string first "\n  cell (" $txt [expr {$c+1}]]
if {$next < 0} { set next [string length $txt] }
set body [string range $txt $c [expr {$next - 1}]]
set n 0
set pos 0; set new ""
while {[regexp -indices -start $pos {(cell_rise|cell_fall) \([^)]*\) \{\s*values \(([^;]*)\);} $body m - v]} {
    lassign $v a b
    set vals [string range $body $a $b]
    set half [regsub -all {(-?\d+\.\d+)} $vals {[format %.4f [expr {\1 / 2.0}]]}]
    append new [string range $body $pos [expr {$a - 1}]] [subst -nobackslashes -novariables $half]
    set pos [expr {$b + 1}]
    incr n
}
append new [string range $body $pos end]
if {!$n} { puts stderr "newswing: lib_halved: no delay table in $cell"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [string replace $txt $c [expr {$next - 1}] $new]; close $fh
puts "lib_halved: $n delay tables of $cell halved"
