# The sky130hd platform's KLayout tech with our LEFs in place of its merged.lef.
#   tclsh blocks/flow/lyt.tcl PLATFORM.lyt OUT.lyt LEF...
lassign $argv in out
if {$argc < 3 || [file normalize $out] eq [file normalize $in]} {
    puts stderr "usage: tclsh lyt.tcl PLATFORM.lyt OUT.lyt LEF... (OUT must differ from the platform file)"; exit 1
}
set fh [open $in]; set t [read $fh]; close $fh
set tags ""
foreach l [lrange $argv 2 end] {
    if {![file readable $l]} { puts stderr "block lyt: cannot read $l"; exit 1 }
    append tags "<lef-files>$l</lef-files>"
}
if {![regsub {<lef-files>[^<]*</lef-files>} $t $tags t]} { puts stderr "block lyt: no <lef-files> in $in"; exit 1 }
set fh [open $out w]; puts -nonewline $fh $t; close $fh
