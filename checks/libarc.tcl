# Delay tables of a Liberty file re-simulated independently of the
# characterizer, in the steady cycle the Liberty header states.
#
# For each point (1 by default): a delay table of the cell (cell_rise or
# cell_fall of any timing arc) and an interior grid point (slew and load
# index 1..3) drawn at random, the generator seeded by the git commit, the
# cell and the corner (the same choice for the same commit; NW_LIBARC_SEED
# overrides).  The deck is written here from what the Liberty file says:
# pin levels (*_signal_level, voltage_map), the function of the output,
# the clock pin, warmup_cycles; ngspice on the Magic extraction with
# parasitics (build/ext/<cell>.pex.spice).
#
# The steady cycle (as the Liberty header states it): period 10 ns, 50 %
# duty; a domino cell precharges (CLK low) 5 ns with its data changing
# 0.5 ns in, and evaluates 5 ns; a combinational cell holds each input
# vector 5 ns.  warmup_cycles + 1 warm-up cycles (one more than the
# characterizer found necessary) with the nominal slews (0.06 ns full
# swing, 0.1 ns reduced swing) and the table's load, then the measured
# cycle with the table's slew; every other output carries its own nominal
# load (the second load index of its own tables).  The previous vector (the data of the
# warm-up cycles) is not taken from the file: every data vector is
# simulated and the largest delay kept, which is what the table must hold;
# the log says whether that vector is the stated previous_vector.
#   pass: |table - simulated| <= 5 % of the simulated delay at every point.
#
# usage: tclsh checks/libarc.tcl [-points N] CELL CORNER LIB
#   exit 0 pass, 1 off by more than 5 %, 2 cannot run.
# Writes build/libarc/<corner>/<cell>[.<n>].{sp,sp.log} and <cell>.txt.

source [file join [file dirname [info script]] simlib.tcl]
source [file join [file dirname [info script]] .. char lib libparse.tcl]

set npts 1
if {[lindex $argv 0] eq "-points"} { set npts [lindex $argv 1]; set argv [lrange $argv 2 end] }
lassign $argv cell corner libfile
if {$libfile eq "" || ![string is integer -strict $npts] || $npts < 1} { sim::die "usage: tclsh checks/libarc.tcl \[-points N\] CELL CORNER LIB" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set root [file normalize [file join [file dirname [info script]] ..]]
set pex $build/ext/$cell.pex.spice
foreach f [list $pex $libfile] { if {![file exists $f]} { sim::die "libarc $cell: missing $f" 2 } }
if {[catch {lib::read $libfile} lroot]} { sim::die "libarc: cannot parse $libfile: $lroot" 2 }
if {[catch {lib::cell_group $lroot $libfile $cell why} cg]} { sim::die "libarc: $cg" 2 }
if {$cg eq ""} {
    # a cell the Liberty header lists as not characterized yet: nothing to check
    puts "libarc $cell $corner: not in $libfile (its header: $why): nothing to check"
    exit 0
}
set PERIOD 10.0; set DOFF 0.5; set DLATE 0.9; set TOL 0.05
set NOMSLEW [dict create fs 0.06 rs 0.1]

# every delay table: {output-pin timing-group table-name}
set tabs {}
foreach p [lib::groups $cg pin] {
    if {[lib::attr $p direction] ne "output"} continue
    foreach t [lib::groups $p timing] {
        foreach n {cell_rise cell_fall} { if {[llength [lib::groups $t $n]]} { lappend tabs [list $p $t $n] } }
    }
}
if {![llength $tabs]} {
    puts "libarc $cell $corner: no delay table (cell without logic)"
    exit 0
}

# the seed: commit, cell, corner
if {[info exists ::env(NW_LIBARC_SEED)]} { set commit $::env(NW_LIBARC_SEED) } elseif {[catch {exec git -C $root rev-parse HEAD} commit]} { set commit none }
set seed 0
foreach ch [split "$commit $cell $corner" ""] { set seed [expr {($seed * 131 + [scan $ch %c]) % 2147483647}] }
expr {srand($seed)}
proc pick {n} { return [expr {int(rand() * $n)}] }

set vmap [lib::voltage_map $lroot]
proc level {pg attr} {
    global vmap vdd
    if {[catch {lib::pin_level $vmap $pg $attr $vdd} v]} { sim::die "[file rootname [file tail [info script]]]: $v" 2 }
    return $v
}
set pins [dict create]; set ins {}; set clk ""
foreach p [lib::groups $cg pin] {
    set n [lindex $p 2 0]
    dict set pins $n $p
    # V_REF is a reference input with no arcs: held at VDD (n = 0)
    if {[lib::attr $p direction] eq "input" && $n ne "V_REF"} { lappend ins $n }
    if {[lib::attr $p clock] eq "true"} { set clk $n }
}
set ins [lsort $ins]
set domino [expr {$clk ne "" && [llength $ins] > 1}]
# a domino output's function is its evaluated value (lib::outval)
set clkpin [expr {$domino ? $clk : ""}]
set data [expr {$domino ? [lsearch -all -inline -not -exact $ins $clk] : $ins}]
set W [expr {[lib::attr $cg warmup_cycles 1] + 1}]
proc lv {p} { global pins; return [level [dict get $pins $p] input_signal_level] }
proc tag {p} { global vdd; return [expr {[lv $p] == $vdd ? "fs" : "rs"}] }

# a Liberty function evaluated in Tcl
# an output's function: "function", or "nw_function" (a plain buffer stated apart)
proc pfunc {p} { return [lib::pin_function $p] }
proc fval {func asg} {
    if {[catch {lib::outval $func $::clkpin $asg} v]} { sim::die "[file tail [info script]]: cannot evaluate function \"[string range $func 0 80]\": $v" 2 }
    return $v
}
proc vectors {pins} {
    set out {}
    set n [llength $pins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}; set j 0
        foreach p $pins { lappend a $p [expr {($k >> ($n-1-$j)) & 1}]; incr j }
        lappend out $a
    }
    return $out
}
proc vtext {a} { return [join [lmap {p b} $a {string cat $p = $b}] " "] }
# an output's nominal load: the second load index of its own delay tables
proc nomload {o} {
    global pins
    if {[catch {lib::nominal_load [dict get $pins $o]} c]} { sim::die "[file rootname [file tail [info script]]]: $c" 2 }
    return $c
}
proc ns {t} { return [format %.6gn $t] }
# a PWL source from an initial level and {start ramp level} edges
proc pwl {name node v0 edges} {
    set s "V$name $node 0 PWL(0 $v0"
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t r v
        if {$v == $v0} continue
        append s " [ns $t] $v0 [ns [expr {$t + $r}]] $v"
        set v0 $v
    }
    return "$s)"
}

set work $build/libarc/$corner
file mkdir $work
sim::spiceinit $work
set ports [lrange [regexp -all -inline {\S+} [sim::instance $pex $cell]] 1 end-1]

set lines {}; set worst 0.0; set fails 0
for {set pt 0} {$pt < $npts} {incr pt} {
    lassign [lindex $tabs [pick [llength $tabs]]] opin tgrp tname
    set i [expr {1 + [pick 3]}]; set j [expr {1 + [pick 3]}]
    set out [lindex $opin 2 0]
    set rel [lib::attr $tgrp related_pin]
    set ttype [lib::attr $tgrp timing_type combinational]
    lassign [lib::table [lindex [lib::groups $tgrp $tname] 0]] i1 i2 vals
    set slew [lindex $i1 $i]; set load [lindex $i2 $j]
    set want [lindex $vals $i $j]
    set vout [level $opin output_signal_level]
    set func [pfunc $opin]
    if {$func eq ""} { sim::die "libarc: output $out of $cell has no function" 2 }
    set odir [expr {$tname eq "cell_rise" ? 1 : 0}]
    # the related pin's edge and the side inputs (the first vector, in
    # binary order, under which that edge moves the output the table's way)
    switch -glob $ttype {
        rising_edge  { set rdirs {1} }
        falling_edge { set rdirs {0} }
        default      { set rdirs {1 0} }
    }
    set others [lsearch -all -inline -not -exact $ins $rel]
    set found 0
    foreach rdir $rdirs {
        foreach asg [vectors $others] {
            if {[fval $func [concat $asg [list $rel [expr {!$rdir}]]]] == !$odir && [fval $func [concat $asg [list $rel $rdir]]] == $odir} { set found 1; break }
        }
        if {$found} break
    }
    if {!$found} { sim::die "libarc: no input state makes $rel move $out the way of $tname" 2 }
    set vrel [lv $rel]
    # one instance per previous vector; k -> vector
    set deck "* $cell $corner: $rel -> $out ($ttype, $tname) at slew $slew ns, load $load pF, steady cycle\n"
    append deck ".include [sim::models $proc]\n.include $pex\n.temp $temp\n"
    set meas ""; set cand {}; set k 0; set tstop 0
    set prevs [vectors [expr {$domino ? $data : $ins}]]
    foreach P $prevs {
        set nodes {}
        foreach p $ports {
            switch -- $p {
                VGND - VNB { lappend nodes 0 }
                VPWR - VPB - V_REF - VPWRA { lappend nodes vdd_$k }
                default { lappend nodes [string tolower $p]_$k }
            }
        }
        append deck "X$k [join $nodes] $cell\nVdd$k vdd_$k 0 $vdd\nCl$k [string tolower $out]_$k 0 ${load}p\n"
        foreach o [dict keys $pins] {
            if {$o ne $out && [lib::attr [dict get $pins $o] direction] eq "output"} { append deck "Cx${o}_$k [string tolower $o]_$k 0 [nomload $o]p\n" }
        }
        set E [dict create]; set v0 [dict create]
        foreach p $ins { dict set E $p {} }
        if {$domino} {
            # cycles: W of P, then the measured one with the side vector
            set V [dict create]
            foreach {p b} $asg { if {$p ne $clk} { dict set V $p $b } }
            if {$rel ne $clk} { dict set V $rel 0 }
            set cur $P
            foreach p $data { dict set v0 $p [expr {[dict get $P $p] ? [lv $p] : 0}] }
            dict set v0 $clk 0
            set rcn [expr {[dict get $NOMSLEW fs] / 0.6}]; set rct [expr {($rel eq $clk ? $slew : [dict get $NOMSLEW fs]) / 0.6}]
            for {set c 0} {$c <= $W} {incr c} {
                set tc [expr {$c * $PERIOD}]
                set vec [expr {$c < $W ? $P : $V}]
                set r [expr {$c == $W ? $rct : $rcn}]
                if {$c > 0} { dict lappend E $clk [list $tc $r 0] }
                foreach p $data {
                    if {[dict get $vec $p] != [dict get $cur $p]} { dict lappend E $p [list [expr {$tc + $DOFF}] [expr {[dict get $NOMSLEW [tag $p]] / 0.6}] [expr {[dict get $vec $p] ? [lv $p] : 0}]] }
                }
                set cur $vec
                dict lappend E $clk [list [expr {$tc + $PERIOD/2}] $r [lv $clk]]
            }
            set trise [expr {$W * $PERIOD + $PERIOD/2}]
            if {$rel eq $clk} {
                # rising_edge: that rise; falling_edge: the fall after it
                set tfall [expr {($W + 1) * $PERIOD}]
                dict lappend E $clk [list $tfall $rct 0]
                set t0 [expr {$ttype eq "rising_edge" ? $trise : $tfall}]
                set tstop [expr {max($tstop, $tfall + $PERIOD/2)}]
            } else {
                # the data pin rises DLATE after CLK, the evaluate long enough for any slew
                set t0 [expr {$trise + $DLATE}]
                dict lappend E $rel [list $t0 [expr {$slew / 0.6}] $vrel]
                set tfall [expr {$trise + $PERIOD}]
                dict lappend E $clk [list $tfall $rcn 0]
                set tstop [expr {max($tstop, $tfall)}]
            }
        } else {
            # phases of 5 ns: (P, S0) x W, then S1 with the edge at the table's slew
            set S0 [dict merge $asg [list $rel [expr {!$rdir}]]]; set S1 [dict merge $asg [list $rel $rdir]]
            set ph {}
            for {set c 0} {$c < $W} {incr c} { lappend ph $P $S0 }
            lappend ph $S1
            set cur [lindex $ph 0]
            foreach p $ins { dict set v0 $p [expr {[dict get $cur $p] ? [lv $p] : 0}] }
            for {set c 1} {$c < [llength $ph]} {incr c} {
                set tc [expr {$c * $PERIOD / 2}]
                set vec [lindex $ph $c]
                foreach p $ins {
                    if {[dict get $vec $p] == [dict get $cur $p]} continue
                    set r [expr {$c == [llength $ph] - 1 && $p eq $rel ? $slew / 0.6 : [dict get $NOMSLEW [tag $p]] / 0.6}]
                    dict lappend E $p [list $tc $r [expr {[dict get $vec $p] ? [lv $p] : 0}]]
                }
                set cur $vec
            }
            set t0 [expr {([llength $ph] - 1) * $PERIOD / 2}]
            set tstop [expr {max($tstop, $t0 + $PERIOD / 2)}]
        }
        foreach p $ins { append deck "[pwl [string tolower $p]_$k [string tolower $p]_$k [dict get $v0 $p] [dict get $E $p]]\n" }
        set rf [expr {$rdir ? "RISE" : "FALL"}]; set of [expr {$odir ? "RISE" : "FALL"}]
        set td [ns [expr {$t0 - 0.001}]]
        append meas "meas tran d$k TRIG v([string tolower $rel]_$k) VAL=[format %.6g [expr {0.5*$vrel}]] TD=$td $rf=1 TARG v([string tolower $out]_$k) VAL=[format %.6g [expr {0.5*$vout}]] TD=$td $of=1\n"
        lappend cand $k $P
        incr k
    }
    append deck ".tran 10p [ns $tstop]\n.control\nrun\n$meas.endc\n.end\n"
    set f $work/$cell[expr {$npts > 1 ? ".$pt" : ""}].sp
    set fh [open $f w]; puts -nonewline $fh $deck; close $fh
    set log [sim::ngspice $f]
    set got -1; set gotP ""; set all {}
    foreach {k P} $cand {
        if {![regexp -nocase "\\md$k\\s*=\\s*(\\S+)" $log -> d] || ![string is double -strict $d]} { sim::die "libarc $cell $corner: no delay measured for previous vector [vtext $P] (see $f.log)" 1 }
        set d [expr {$d * 1e9}]
        lappend all "[vtext $P]: [format %.4f $d]"
        if {$d > $got} { set got $d; set gotP [vtext $P] }
    }
    set stated [lib::attr $tgrp previous_vector]
    set err [expr {abs($want - $got) / $got}]
    set ok [expr {$err <= $TOL}]
    if {!$ok} { incr fails }
    set worst [expr {max($worst, $err)}]
    lappend lines [format "libarc %s %s: %s -> %s %s (%s) at slew %s ns, load %s pF (index %d,%d): table %.4f ns, steady-cycle worst %.4f ns (previous vector %s; stated \"%s\"), off by %.1f %% (limit 5 %%): %s" \
        $cell $corner $rel $out $ttype $tname $slew $load $i $j $want $got $gotP $stated [expr {100*$err}] [expr {$ok ? "pass" : "FAIL"}]]
    lappend lines "    every previous vector: [join $all {, }]"
}
set fh [open $work/$cell.txt w]; puts $fh [join $lines \n]; close $fh
puts [join $lines \n]
puts "libarc $cell $corner: seed $seed (commit [string range $commit 0 11]), $npts point(s), worst [format %.1f [expr {100*$worst}]] %: [expr {$fails ? "FAIL" : "pass"}]"
exit [expr {$fails ? 1 : 0}]
