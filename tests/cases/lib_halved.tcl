# Damaged Liberty: in cell CELL, every value of the CLK -> output
# rising_edge cell_rise table (the arc checks/libarc.tcl re-simulates) is
# halved.  checks/libarc.tcl must catch it.
#   tclsh tests/cases/lib_halved.tcl IN.lib OUT.lib CELL
lassign $argv in out cell
set fh [open $in]; set txt [read $fh]; close $fh
set c [string first "cell ($cell) \{" $txt]
if {$c < 0} { puts stderr "newswing: lib_halved: no cell $cell in $in"; exit 2 }
set t [string first "timing_type : rising_edge;" $txt $c]
set r [string first "cell_rise (" $txt $t]
set v [string first "values (" $txt $r]
set e [string first ");" $txt $v]
set next [string first "\n  cell (" $txt [expr {$c+1}]]
if {$t < 0 || $r < 0 || $v < 0 || $e < 0 || ($next > 0 && $e > $next)} {
    puts stderr "newswing: lib_halved: no rising_edge cell_rise table in $cell"; exit 2
}
set block [string range $txt $v $e]
set new [regsub -all {(-?\d+\.\d+)} $block {[format %.4f [expr {\1 / 2.0}]]}]
set new [subst -nobackslashes -novariables $new]
if {$new eq $block} { puts stderr "newswing: lib_halved changed nothing"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [string replace $txt $v $e $new]; close $fh
