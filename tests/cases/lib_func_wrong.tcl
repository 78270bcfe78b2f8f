# Damaged Liberty: the function of one output rewritten wrong (every "&" of
# cell CELL, pin PIN made "|"); checks/libfunc.tcl must find the vector at
# which it disagrees with the Verilog model.
#   tclsh tests/cases/lib_func_wrong.tcl IN.lib OUT.lib CELL PIN
lassign $argv in out cell pin
set fh [open $in]; set txt [read $fh]; close $fh
set c [string first "cell ($cell) \{" $txt]
if {$c < 0} { puts stderr "newswing: lib_func_wrong: no cell $cell in $in"; exit 2 }
set p [string first "pin ($pin) \{" $txt $c]
set f [string first "function : \"" $txt $p]
set e [string first "\";" $txt $f]
set next [string first "\n  cell (" $txt [expr {$c+1}]]
if {$p < 0 || $f < 0 || ($next > 0 && $f > $next)} { puts stderr "newswing: lib_func_wrong: no function on $cell $pin"; exit 2 }
set old [string range $txt $f $e]
set new [string map {& |} $old]
if {$new eq $old} { puts stderr "newswing: lib_func_wrong: the function of $cell $pin has no &"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [string replace $txt $f $e $new]; close $fh
puts "lib_func_wrong: $cell $pin $old -> $new"
