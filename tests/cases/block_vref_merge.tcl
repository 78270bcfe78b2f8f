# Damage for the V_REF load check: a copy of a block netlist in which the
# loads of every other V_REF generator are moved onto the first generator's
# net and those generators removed, so that one generator carries every
# clamp gate of the block (far beyond its stated 48 in the dense block).
#   tclsh tests/cases/block_vref_merge.tcl IN.v OUT.v
lassign $argv in out
if {$out eq ""} { puts stderr "usage: tclsh block_vref_merge.tcl IN.v OUT.v"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
# generator instances: a master ssd_vref_* whose V_REF is its only pin
set gens [regexp -all -inline {\n\s*(ssd_vref_\w+)\s+(\S+)\s*\(\s*\.V_REF\s*\(\s*([^\s)]+)\s*\)\s*\)\s*;} $t]
if {[llength $gens] < 8} { puts stderr "block_vref_merge: fewer than two V_REF generators in $in"; exit 2 }
set gens [lassign $gens - m1 i1 n1]
set moved {}
foreach {s2 m2 i2 n2} $gens {
    set t [string map [list $s2 "\n"] $t]
    regsub -all "\\(\\s*[string map {. \\.} $n2]\\s*\\)" $t "($n1)" t
    regsub -all "\\mwire\\s+$n2\\s*;" $t "" t
    lappend moved $i2
}
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "block_vref_merge: [llength $moved] generators removed ([join $moved {, }]), their V_REF loads moved onto $n1 of $i1 ($out)"
