# dom_and2_1: in its LEF, the first rectangle of pin A moves 0.2 um right,
# off the layout's pin shape.   usage: tclsh lef_pin_moved.tcl IN.lef OUT.lef
lassign $argv in out
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set pin ""; set done 0; set res {}
foreach l $lines {
    if {[regexp {^\s*PIN (\S+)} $l -> pin]} {}
    if {!$done && $pin eq "A" && [regexp {^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;.*)$} $l -> h x1 y1 x2 y2 t]} {
        set l "$h[format %.3f [expr {$x1+0.2}]] $y1 [format %.3f [expr {$x2+0.2}]] $y2$t"
        set done 1
    }
    lappend res $l
}
if {!$done} { puts stderr "newswing: no RECT of pin A in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
