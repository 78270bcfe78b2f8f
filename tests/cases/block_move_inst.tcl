# Damage for the rail check's own test: a copy of a DEF with one instance
# moved by DY micrometres (default one hd row, 2.72 um up).
#   tclsh tests/cases/block_move_inst.tcl IN.def OUT.def INSTANCE [DY_UM]
lassign $argv in out inst dy
if {$inst eq ""} { puts stderr "usage: tclsh move_inst.tcl IN.def OUT.def INSTANCE [DY_UM]"; exit 2 }
if {$dy eq ""} { set dy 2.72 }
set fh [open $in]; set t [read $fh]; close $fh
regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)} $t -> dbu
set re "(\\n\\s*-\\s+[string map {[ \\[ ] \\] . \\.} $inst]\\s+\\S+\[^;\]*?\\+\\s+(?:PLACED|FIXED)\\s+\\(\\s*-?\\d+\\s+)(-?\\d+)"
if {![regexp -indices $re $t -> pre yi]} { puts stderr "move_inst: no placed instance $inst in $in"; exit 1 }
lassign $yi a b
set y [string range $t $a $b]
set ny [expr {$y + round($dy * $dbu)}]
set t [string replace $t $a $b $ny]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "move_inst: $inst y $y -> $ny ($out)"
