# DC sign-off of a V_REF generator (a cell without logic), on its Magic
# extraction with parasitics (build/ext/<cell>.pex.spice):
#   - for every "* @vref <corner> <min> <max> <gates>" line of its schematic:
#     V_REF at the DC operating point, loaded by the gates of <gates> clamp
#     devices (nfet_01v8 0.65/0.15, drain VPWR, source and body VGND: the
#     largest gate leakage), must lie in [min, max];
#   - "* @capratio <k>": the MOS capacitor on V_REF (a device with its gate
#     on V_REF and drain = source) must have at least k times the
#     source/drain junction capacitance of MBn (the diode-connected device
#     whose source is V_REF), both taken at that operating point from the
#     extracted devices (BSIM4 cgg; capbs + capbd from the extracted AS, PS,
#     AD, PD).  A generator without a diode (n = 0) has no MBn: the ratio is
#     reported as not applicable.
# usage: tclsh checks/vref.tcl CELL     writes build/sim/<cell>.dc.txt
source [file join [file dirname [info script]] simlib.tcl]
lassign $argv cell
if {$cell eq ""} { sim::die "usage: tclsh checks/vref.tcl CELL" 2 }
set build [file normalize $::env(NW_BUILD)]
set pex $build/ext/$cell.pex.spice
set sch $build/sch/$cell.spice
foreach f [list $pex $sch] { if {![file exists $f]} { sim::die "vref $cell: missing $f" 2 } }

# header lines
set tests {}; set kratio ""
set fh [open $sch]
foreach line [split [read $fh] \n] {
    if {[regexp {^\*\s*@vref\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)} $line -> c lo hi n]} { lappend tests [list $c $lo $hi $n] }
    if {[regexp {^\*\s*@capratio\s+(\S+)} $line -> k]} { set kratio $k }
}
close $fh
if {![llength $tests]} { sim::die "vref $cell: the schematic states no @vref test" 2 }

# the extracted devices: name, d g s b, model
set fh [open $pex]; set txt [read $fh]; close $fh
regsub -all {\n\+} $txt { } txt
set devs {}
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase X* [lindex $w 0]] && [string match sky130_fd_pr__* [lindex $w 5]]} {
        lappend devs [lrange $w 0 5]
    }
}
set mb {}; set caps {}
foreach d $devs {
    lassign $d name dd g s b model
    if {$s eq "V_REF" && $g eq $dd && $dd ne "V_REF"} { lappend mb $d }
    if {$dd eq "V_REF" && $g eq $dd && $s ne "V_REF"} { lappend mb [list $name $s $g $dd $b $model] }
    if {$g eq "V_REF" && $dd eq $s} { lappend caps $d }
}
if {$kratio ne "" && [llength $mb] > 1} { sim::die "vref $cell: more than one diode device on V_REF" }
if {$kratio ne "" && ![llength $caps]} { sim::die "vref $cell: no MOS capacitor on V_REF in the extraction" 1 }

set work $build/sim/$cell.dc
file delete -force $work; file mkdir $work
set rows {}; set fail 0
foreach t $tests {
    lassign $t corner lo hi ngates
    lassign [sim::corner $corner] proc temp vdd
    set f $work/$corner.sp
    set fh [open $f w]
    puts $fh "* $cell DC test\n.include [sim::models $proc]\n.include $pex\n.temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0"
    puts $fh [sim::instance $pex $cell]
    puts $fh "Xload VPWR V_REF 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=$ngates"
    set q [list "v(V_REF)"]
    foreach d [concat $mb $caps] {
        set mn "m.xdut.[string tolower [lindex $d 0]].m[lindex $d 5]"
        lappend q "@$mn\[cgg\]" "@$mn\[capbs\]" "@$mn\[capbd\]"
    }
    puts $fh ".control\nop\nprint [join $q { }]\n.endc\n.end"
    close $fh
    set out [sim::ngspice $f]
    if {![regexp -nocase {v\(v_ref\)\s*=\s*(\S+)} $out -> v]} { sim::die "vref $cell: no V_REF level in $f.log" }
    set ok [expr {$v >= $lo && $v <= $hi}]
    if {!$ok} { incr fail }
    lappend rows [format "dc %s V_REF %.3f V with %d clamp gates, stated %s..%s: %s" $corner $v $ngates $lo $hi [expr {$ok ? "ok" : "FAIL"}]]
    if {$kratio ne ""} {
        if {![llength $mb]} {
            lappend rows "capratio $corner: no diode device (n = 0), not applicable"
        } else {
            set get {apply {{out mn p} {
                if {![regexp -nocase "@[string map {. \\.} $mn]\\\[$p\\\]\\s*=\\s*(\\S+)" $out -> x]} { sim::die "no $p of $mn in the ngspice output" }
                return $x }}}
            set d [lindex $mb 0]; set mn "m.xdut.[string tolower [lindex $d 0]].m[lindex $d 5]"
            set csd [expr {[{*}$get $out $mn capbs] + [{*}$get $out $mn capbd]}]
            set ccap 0.0
            foreach d $caps { set mn "m.xdut.[string tolower [lindex $d 0]].m[lindex $d 5]"; set ccap [expr {$ccap + [{*}$get $out $mn cgg]}] }
            set r [expr {$ccap/$csd}]
            set ok [expr {$r >= $kratio}]
            if {!$ok} { incr fail }
            lappend rows [format "capratio %s: C(cap) %.2f fF / Csd(%s) %.3f fF = %.1f, rule >= %s: %s" \
                $corner [expr {$ccap*1e15}] [lindex $mb 0 0] [expr {$csd*1e15}] $r $kratio [expr {$ok ? "ok" : "FAIL"}]]
        }
    }
}
set out $build/sim/$cell.dc.txt
set fh [open $out w]
foreach r $rows { puts $fh $r }
puts $fh [expr {$fail ? "result FAIL ($fail)" : "result PASS"}]
close $fh
foreach r $rows { puts $r }
if {$fail} { puts stderr "newswing: V_REF test of $cell failed (see $out)"; exit 1 }
