# Damaged Liberty: in cell CELL, the first cell_rise table's first row has
# its second and third values swapped, so the delay falls with load;
# checks/libmono.tcl must find it.
#   tclsh tests/cases/lib_nonmono.tcl IN.lib OUT.lib CELL
lassign $argv in out cell
set fh [open $in]; set txt [read $fh]; close $fh
set c [string first "cell ($cell) \{" $txt]
if {$c < 0} { puts stderr "newswing: lib_nonmono: no cell $cell in $in"; exit 2 }
set r [string first "cell_rise (" $txt $c]
set v [string first "values (\"" $txt $r]
set e [string first "\"" $txt [expr {$v + 9}]]
if {$r < 0 || $v < 0 || $e < 0} { puts stderr "newswing: lib_nonmono: no cell_rise table in $cell"; exit 2 }
set row [split [string range $txt [expr {$v + 9}] [expr {$e - 1}]] ,]
set row [lreplace $row 1 2 [lindex $row 2] [lindex $row 1]]
set fh [open $out w]; puts -nonewline $fh [string replace $txt [expr {$v + 9}] [expr {$e - 1}] [join $row ,]]; close $fh
puts "lib_nonmono: $cell first cell_rise row now [join $row ,]"
