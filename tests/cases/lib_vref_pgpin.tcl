# Damage for the V_REF tool check: a copy of a newswing Liberty file with
# V_REF declared as a pg_pin (as it once was) instead of an ordinary pin.
#   tclsh tests/cases/lib_vref_pgpin.tcl IN.lib OUT.lib
lassign $argv in out
if {$out eq ""} { puts stderr "usage: tclsh lib_vref_pgpin.tcl IN.lib OUT.lib"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
set n 0
while {[regexp -indices {\n(\s*)pin\s*\(\s*V_REF\s*\)\s*\{[^\}]*\}} $t r]} {
    lassign $r a b
    set t [string replace $t $a $b "\n    pg_pin (V_REF) \{\n      voltage_name : V_REF;\n      pg_type : backup_power;\n    \}"]
    incr n
}
set pg [regexp -all {pg_pin\s*\(\s*V_REF\s*\)} $t]
if {!$pg} { puts stderr "lib_vref_pgpin: no V_REF pin in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "lib_vref_pgpin: $n V_REF pins made pg_pins, $pg in all ($out)"
