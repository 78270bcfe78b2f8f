# A test copy of a newswing Liberty file with V_REF as an ordinary pin and
# chosen protection attributes, for the resizer/CTS survival test
# (blocks/flow/keep.tcl).  Never writes into lib/: the shipped Liberty is the
# characterizer's (char/lib); this only lets the flow try attributes.
#
#   tclsh blocks/flow/libpatch.tcl IN.lib OUT.lib [ATTR...]
#
#   (always)    pg_pin (V_REF) -> pin (V_REF) { direction : input|output;
#               capacitance : 0; } unless V_REF is already a pin
#   dont_use    dont_use : true on every cell that lacks it
#   dont_touch  dont_touch : true on every cell that lacks it
#   level_shifter  is_level_shifter : true on the receivers (ssd_rcv_*)
#   level_shifter_clkdly  is_level_shifter : true on ssd_clkdly_1 as well
#   nofunc      no "function" on any output (the resizer then sees no buffer,
#               no equivalent cell and no swappable pins)
#   strip       remove every dont_use / dont_touch / is_level_shifter line
#               first (to see what the tools do without them)
#   bare        strip, and every nw_function (a function kept from the
#               resizer's eyes) made a plain function again: the cells as an
#               ordinary library would describe them
lassign $argv in out
if {$argc < 2 || ![file readable $in]} { puts stderr "usage: tclsh libpatch.tcl IN.lib OUT.lib \[dont_use|dont_touch|level_shifter|level_shifter_clkdly|nofunc|strip|bare\]..."; exit 2 }
set attrs [lrange $argv 2 end]
foreach a $attrs { if {$a ni {dont_use dont_touch level_shifter level_shifter_clkdly nofunc strip bare}} { puts stderr "libpatch: unknown attribute set '$a'"; exit 2 } }
set fh [open $in]; set t [read $fh]; close $fh

if {"strip" in $attrs || "bare" in $attrs} {
    regsub -all -line {^\s*(dont_use|dont_touch|is_level_shifter|level_shifter_type|level_shifter_data_pin)\s*:[^;]*;\s*\n} $t {} t
}
if {"bare" in $attrs} {
    regsub -all -line {^(\s*)nw_function(\s*:)} $t {\1function\2} t
}
if {"nofunc" in $attrs} {
    regsub -all -line {^\s*function\s*:[^;]*;\s*\n} $t {} t
}
# pg_pin (V_REF) { ... } -> pin (V_REF)
set n 0
while {[regexp -indices {pg_pin\s*\(\s*V_REF\s*\)\s*\{[^\}]*\}} $t r]} {
    lassign $r a b
    set blk [string range $t $a $b]
    set dir input
    regexp {direction\s*:\s*(\w+)} $blk -> dir
    set t [string replace $t $a $b "pin (V_REF) \{\n      direction : $dir;\n      capacitance : 0;\n    \}"]
    incr n
}
# per cell attributes, after the "cell (name) {" line
set lines {}
set cell ""
foreach line [split $t \n] {
    lappend lines $line
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line -> cell]} {
        set head [string range $t [string first $line $t] [expr {[string first $line $t] + 400}]]
        foreach {attr val cond} {dont_use true all dont_touch true all is_level_shifter true rcv} {
            set want [expr {($attr eq "dont_use" && "dont_use" in $attrs) ||
                            ($attr eq "dont_touch" && "dont_touch" in $attrs) ||
                            ($attr eq "is_level_shifter" && "level_shifter" in $attrs && [string match ssd_rcv_* $cell]) ||
                            ($attr eq "is_level_shifter" && "level_shifter_clkdly" in $attrs && [string match ssd_clkdly_* $cell])}]
            if {$want && ![regexp "^\[^\}\]*\\m$attr\\s*:" $head]} { lappend lines "    $attr : $val;" }
        }
    }
}
set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "libpatch: $out: $n V_REF pg_pins made pins; attributes: [expr {[llength $attrs] ? $attrs : "none"}]"
