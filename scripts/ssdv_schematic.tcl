# ssdv_ twin of an ssd_ schematic: the same circuit with every PMOS body on
# VPB (VPWR) instead of its source.  usage: tclsh ssdv_schematic.tcl IN OUT
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set src [file rootname [file tail $in]]
regsub {^ssd_} $src {ssdv_} dst
set lines [list "* $dst -- derived from schematics/$src.spice by scripts/ssdv_schematic.tcl:" \
    "* the same circuit and sizes with every PMOS body on VPB (VPWR).  The header" \
    "* below is $src's, unchanged: its figures were measured on $src; its" \
    "* @swing / @vih lines state the bands both cells are checked against." "*"]
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase X* [lindex $w 0]] && [string match *pfet* [lindex $w 5]]} {
        set line [join [lreplace $w 4 4 VPB] " "]
    }
    # comments stay as written; only the subcircuit takes the new name
    if {[regexp {^\.(subckt|ends)} $line]} { set line [string map [list $src $dst] $line] }
    lappend lines $line
}
set tmp $out.tmp
set fh [open $tmp w]; puts -nonewline $fh [join $lines \n]; close $fh
file rename -force $tmp $out
