# Damaged Liberty: the cells as an ordinary library would give them to a
# resizer: every dont_use, dont_touch, is_level_shifter, level_shifter_type
# and level_shifter_data_pin removed, nw_function made function again, and
# CLK put back into each domino output's function ("CLK & (...)");
# checks/libresize.tcl must see OpenROAD remove, swap or re-pin a domino
# cell.
#   tclsh tests/cases/lib_resize_bare.tcl IN.lib OUT.lib
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set n [regsub -all -line {^\s*(dont_use|dont_touch|is_level_shifter|level_shifter_type|level_shifter_data_pin) : [^;]*;\n} $txt {} txt]
incr n [regsub -all {nw_function : } $txt {function : } txt]
# domino cells (a CLK pin with clock : true): CLK back into every function
set out_txt ""; set pos 0; set m 0
while {[regexp -indices -start $pos {\n  cell \(([^)]*)\) \{} $txt c]} {
    set a [lindex $c 0]
    set e [string first "\n  cell (" $txt [expr {$a + 1}]]
    if {$e < 0} { set e [string length $txt] }
    set body [string range $txt $a [expr {$e - 1}]]
    if {[string match "*clock : true;*" $body]} { incr m [regsub -all {function : "([^"]*)";} $body {function : "CLK \& (\1)";} body] }
    append out_txt [string range $txt $pos [expr {$a - 1}]] $body
    set pos $e
}
append out_txt [string range $txt $pos end]
if {!$n || !$m} { puts stderr "newswing: lib_resize_bare: nothing to strip in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh $out_txt; close $fh
puts "lib_resize_bare: $n attributes removed, CLK put back into $m functions"
