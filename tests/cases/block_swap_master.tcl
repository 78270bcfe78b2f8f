# Damage for the survival check: a copy of a routed block netlist in which
# one ssd_clkdly_1 instance is gone (what remove_buffers does to it) and one
# ssd_and2_1 became rjb_and2_1 (what repair_timing's swap did).
#   tclsh tests/cases/block_swap_master.tcl IN.v OUT.v
lassign $argv in out
if {$out eq ""} { puts stderr "usage: tclsh block_swap_master.tcl IN.v OUT.v"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
set n 0
if {[regsub {\n\s*ssd_clkdly_1\s+[^;]*;} $t "\n" t]} { incr n }
if {[regsub {\n(\s*)ssd_and2_1(\s)} $t "\n\\1rjb_and2_1\\2" t]} { incr n }
if {$n != 2} { puts stderr "block_swap_master: no ssd_clkdly_1 or ssd_and2_1 instance in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "block_swap_master: one ssd_clkdly_1 removed, one ssd_and2_1 made rjb_and2_1 ($out)"
