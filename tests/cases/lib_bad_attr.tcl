# Damaged Liberty: one timing_type misspelt; OpenSTA warns and
# checks/sta_read.sh must catch it.
#   tclsh tests/cases/lib_bad_attr.tcl IN.lib OUT.lib
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set k [string first "timing_type : rising_edge;" $txt]
if {$k < 0} { puts stderr "newswing: lib_bad_attr: no rising_edge arc in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [string replace $txt $k [expr {$k+25}] "timing_type : rising_edgy;"]; close $fh
