# ssdv_ twin of an ssd_ schematic: the same circuit with every PMOS body on
# VPB (VPWR) instead of its source.  usage: tclsh ssdv_schematic.tcl IN OUT
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set src [file rootname [file tail $in]]
regsub {^ssd_} $src {ssdv_} dst
set lines {}
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase X* [lindex $w 0]] && [string match *pfet* [lindex $w 5]]} {
        set line [join [lreplace $w 4 4 VPB] " "]
    }
    lappend lines [string map [list $src $dst] $line]
}
set tmp $out.tmp
set fh [open $tmp w]; puts -nonewline $fh [join $lines \n]; close $fh
file rename -force $tmp $out
