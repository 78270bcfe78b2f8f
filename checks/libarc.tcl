# One timing arc of one cell, re-simulated independently of the
# characterizer, against the table value of a Liberty file.
#
# The arc is the one char/lib/libparse.tcl's lib::test_arc picks (a domino
# cell's CLK -> output rising_edge delay, else its first combinational
# delay) at lib::test_point (off the grid: 30 % of the way from index point
# (1,1) to (2,2), so the check also exercises the interpolation).  This
# script writes its own ngspice deck from what the Liberty file says (pin
# levels, thresholds, the function of the output) on the Magic extraction
# with parasitics (build/ext/<cell>.pex.spice), measures the delay and
# compares it with the bilinear interpolation of the table.
#   pass: |table - simulated| <= 10 % of the simulated delay.
#
# usage: tclsh checks/libarc.tcl CELL CORNER LIB
#   exit 0 pass, 1 off by more than 10 %, 2 cannot run.
# Writes build/libarc/<corner>/<cell>.{sp,sp.log,txt}.

source [file join [file dirname [info script]] simlib.tcl]
source [file join [file dirname [info script]] .. char lib libparse.tcl]

lassign $argv cell corner libfile
if {$libfile eq ""} { sim::die "usage: tclsh checks/libarc.tcl CELL CORNER LIB" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set pex $build/ext/$cell.pex.spice
foreach f [list $pex $libfile] { if {![file exists $f]} { sim::die "libarc $cell: missing $f" 2 } }
if {[catch {lib::read $libfile} root]} { sim::die "libarc: cannot parse $libfile: $root" 2 }
set cg [lib::group $root cell $cell]
if {$cg eq ""} { sim::die "libarc: no cell $cell in $libfile" 2 }
set arc [lib::test_arc $cg]
if {$arc eq ""} {
    # a cell without timing arcs (V_REF generators): nothing to re-simulate
    puts "libarc $cell $corner: no timing arc (cell without logic)"
    exit 0
}
lassign $arc opin tgrp tname
set out [lindex $opin 2 0]
set rel [lib::attr $tgrp related_pin]
set ttype [lib::attr $tgrp timing_type combinational]
set tab [lib::table [lib::group $tgrp $tname [lindex [lib::groups $tgrp $tname] 0 2 0]]]
lassign [lib::test_point $tab] slew load
set want [lib::bilinear $tab $slew $load]

# levels: a pin's *_signal_level names a voltage_map entry; default VDD
set vmap [dict create]
foreach s [lindex $root 3] {
    if {[lindex $s 0] eq "complex" && [lindex $s 1] eq "voltage_map"} { dict set vmap [lindex $s 2 0] [lindex $s 2 1] }
}
proc level {pg attr} {
    global vmap vdd
    set n [lib::attr $pg $attr]
    if {$n eq ""} { return $vdd }
    if {![dict exists $vmap $n]} { sim::die "libarc: level $n has no voltage_map" 2 }
    return [dict get $vmap $n]
}
set pins [dict create]
foreach p [lib::groups $cg pin] { dict set pins [lindex $p 2 0] $p }
set ins [lsort [lmap p [lib::groups $cg pin] {expr {[lib::attr $p direction] eq "input" ? [lindex $p 2 0] : [continue]}}]]
set vout [level $opin output_signal_level]
set vrel [level [dict get $pins $rel] input_signal_level]

# the output's Liberty function, evaluated in Tcl
set func [lib::attr $opin function]
if {$func eq ""} { sim::die "libarc: output $out of $cell has no function" 2 }
proc fval {func asg} {
    set e $func
    foreach {p v} $asg { regsub -all "\\m$p\\M" $e $v e }
    set e [string map {& && | || * && + || ' ""} $e]
    return [expr "$e ? 1 : 0"]
}
# direction of the output on this table, and of the related pin
set odir [expr {[string match *rise* $tname] ? 1 : 0}]
switch $ttype {
    rising_edge  { set rdirs {1} }
    falling_edge { set rdirs {0} }
    default      { set rdirs {1 0} }
}
# side inputs: the first assignment (in binary order) under which the
# related pin's edge moves the output the table's way
set others [lsearch -all -inline -not -exact $ins $rel]
set found 0
foreach rdir $rdirs {
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set asg {}
        set j 0
        foreach p $others { lappend asg $p [expr {($k >> ([llength $others]-1-$j)) & 1}]; incr j }
        set before [fval $func [concat $asg [list $rel [expr {!$rdir}]]]]
        set after  [fval $func [concat $asg [list $rel $rdir]]]
        if {$before == !$odir && $after == $odir} { set found 1; break }
    }
    if {$found} break
}
if {!$found} { sim::die "libarc: no input state makes $rel move $out the way of $tname" 2 }

# deck: supplies at their nominal levels, V_REF at VDD (n = 0, as the
# library header states), side inputs static at their levels, the related
# pin a linear ramp 0 .. its level lasting slew / 0.6 (slew is 20-80 %),
# starting after a settling phase of 5 ns (a domino cell precharges then).
set work $build/libarc/$corner
file mkdir $work
file copy -force $build/models/spiceinit $work/.spiceinit
set f $work/$cell.sp
set ramp [expr {$slew / 0.6}]
set t1 5.0
set fh [open $f w]
puts $fh "* $cell $corner: $rel -> $out ($ttype, $tname) at slew $slew ns, load $load pF"
puts $fh ".include [sim::models $proc]\n.include $pex\n.temp $temp"
foreach s {VPWR VPB V_REF VPWRA} { puts $fh "V$s $s 0 $vdd" }
foreach s {VGND VNB} { puts $fh "V$s $s 0 0" }
puts $fh [sim::instance $pex $cell]
foreach {p v} $asg {
    set lv [level [dict get $pins $p] input_signal_level]
    puts $fh "V$p $p 0 [expr {$v ? $lv : 0}]"
}
set a [expr {$rdir ? 0 : $vrel}]; set b [expr {$rdir ? $vrel : 0}]
puts $fh "V$rel $rel 0 PWL(0 $a ${t1}n $a [format %.6g [expr {$t1+$ramp}]]n $b)"
puts $fh "Cload $out 0 [format %.6g $load]p"
puts $fh ".tran 2p [format %.4g [expr {$t1 + $ramp + 10}]]n"
puts $fh ".control\nrun"
set rf [expr {$rdir ? "RISE" : "FALL"}]; set of [expr {$odir ? "RISE" : "FALL"}]
puts $fh "meas tran d TRIG v($rel) VAL=[format %.6g [expr {0.5*$vrel}]] $rf=1 TARG v($out) VAL=[format %.6g [expr {0.5*$vout}]] $of=1"
puts $fh ".endc\n.end"
close $fh
set log [sim::ngspice $f]
if {![regexp -nocase {\md\s*=\s*(\S+)} $log -> d] || ![string is double -strict $d]} {
    sim::die "libarc $cell $corner: no delay measured (see $f.log)" 1
}
set got [expr {$d * 1e9}]
set err [expr {abs($want - $got) / $got}]
set verdict [expr {$err <= 0.10 ? "pass" : "FAIL"}]
set msg [format "libarc %s %s: %s -> %s %s (%s) at slew %.4f ns, load %.5f pF: table %.4f ns, simulated %.4f ns, off by %.1f %% (limit 10 %%): %s" \
    $cell $corner $rel $out $ttype $tname $slew $load $want $got [expr {100*$err}] $verdict]
set fh [open $work/$cell.txt w]; puts $fh $msg; close $fh
puts $msg
exit [expr {$verdict eq "pass" ? 0 : 1}]
