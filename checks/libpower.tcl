# OpenSTA's report_power for one cell against the energy the cell draws in
# simulation, for three stated activity patterns.
#
# Patterns (one instance each, the same deck): "random" (a new random data
# vector every cycle, fixed seed, 64 cycles: OpenSTA works from the
# pattern's densities and duties, long-run figures; over 16 cycles an AND3
# met its one evaluating vector not once, and what its quiet cycles draw
# hangs on which vector follows which), "toggle" (the data alternate between all
# ones and all zeros), "held" (all ones every cycle; domino cells only: a
# static cell held draws only its leakage).  A domino cell: CLK
# 10 ns, 50 % duty, 0.06 ns slew (20-80 %); its data change 0.5 ns into each
# precharge.  A combinational cell: a new vector every 5 ns.  Data slews
# 0.06 ns (full swing) / 0.1 ns (reduced swing), at each pin's Liberty level;
# V_REF at VDD (n = 0); every output loaded with its nominal table load (the
# second load index).  The first 2 cycles are a warm-up; the energy is
# counted over the next N.
#   simulated: every supply of the cell (VPWR, VPB, V_REF) over the window
#     on the extracted netlist (build/ext/<cell>.pex.spice);
#   OpenSTA: report_power -instances on a one-cell netlist with the same
#     clock, slews and loads, every pin's activity (density, duty) set to
#     what the pattern gives over the window (outputs from the Liberty
#     function), times the window.
#   pass: |OpenSTA - simulated| <= 10 % of simulated, every pattern.
# usage: tclsh checks/libpower.tcl CELL CORNER LIB
#   exit 0 pass, 1 off by more than 10 %, 2 cannot run.
# Writes build/libpower/<corner>/<cell>.{sp,sp.log,v,sta.tcl,sta.log,txt}.
source [file join [file dirname [info script]] simlib.tcl]
source [file join [file dirname [info script]] .. char lib libparse.tcl]

# an output's function: "function", or "nw_function" (a plain buffer stated apart)
proc pfunc {p} { return [lib::pin_function $p] }
lassign $argv cell corner libfile
if {$libfile eq ""} { sim::die "usage: tclsh checks/libpower.tcl CELL CORNER LIB" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set pex $build/ext/$cell.pex.spice
foreach f [list $pex $libfile] { if {![file exists $f]} { sim::die "libpower $cell: missing $f" 2 } }
if {[catch {exec which sta}]} { sim::die "libpower: sta (OpenSTA) is not on PATH" 2 }
if {[catch {lib::read $libfile} lroot]} { sim::die "libpower: cannot parse $libfile: $lroot" 2 }
if {[catch {lib::cell_group $lroot $libfile $cell why} cg]} { sim::die "libpower: $cg" 2 }
if {$cg eq ""} {
    # a cell the Liberty header lists as not characterized yet: nothing to check
    puts "libpower $cell $corner: not in $libfile (its header: $why): nothing to check"
    exit 0
}
set T 10.0; set DOFF 0.5; set WU 2; set TOL 0.10
set NRAND 64; set NFIX 6

set vmap [lib::voltage_map $lroot]
proc level {pg attr} {
    global vmap vdd
    if {[catch {lib::pin_level $vmap $pg $attr $vdd} v]} { sim::die "[file rootname [file tail [info script]]]: $v" 2 }
    return $v
}
set pins [dict create]; set ins {}; set outs {}; set clk ""
foreach p [lib::groups $cg pin] {
    set n [lindex $p 2 0]
    dict set pins $n $p
    if {[lib::attr $p direction] eq "input" && $n ne "V_REF"} { lappend ins $n }
    if {[lib::attr $p direction] eq "output" && [pfunc $p] ne ""} { lappend outs $n }
    if {[lib::attr $p clock] eq "true"} { set clk $n }
}
if {![llength $outs]} { puts "libpower $cell $corner: no logic output (nothing to compare)"; exit 0 }
set ins [lsort $ins]
set domino [expr {$clk ne "" && [llength $ins] > 1}]
# a domino output's function is its evaluated value (lib::outval)
set clkpin [expr {$domino ? $clk : ""}]
set data [expr {$domino ? [lsearch -all -inline -not -exact $ins $clk] : $ins}]
proc lv {p} { global pins; return [level [dict get $pins $p] input_signal_level] }
proc fval {func asg} {
    if {[catch {lib::outval $func $::clkpin $asg} v]} { sim::die "[file tail [info script]]: cannot evaluate function \"[string range $func 0 80]\": $v" 2 }
    return $v
}
# the nominal load of an output: the second load index of its delay tables
# an output's nominal load: the second load index of its own delay tables
proc nomload {o} {
    global pins
    if {[catch {lib::nominal_load [dict get $pins $o]} c]} { sim::die "[file rootname [file tail [info script]]]: $c" 2 }
    return $c
}
proc ns {t} { return [format %.6gn $t] }

# the patterns: a vector (dict data pin -> bit) per cycle (domino) or phase (comb)
set n [expr {$domino ? $NRAND : 2*$NRAND}]
set nf [expr {$domino ? $NFIX : 2*$NFIX}]
expr {srand(20240611)}
set pats [dict create]
set seq {}
for {set c 0} {$c < $n + $WU} {incr c} {
    set v {}
    foreach p $data { lappend v $p [expr {int(rand()*2)}] }
    lappend seq $v
}
dict set pats random $seq
set seq {}
for {set c 0} {$c < $nf + $WU} {incr c} {
    set v {}
    foreach p $data { lappend v $p [expr {($c % 2) ? 0 : 1}] }
    lappend seq $v
}
dict set pats toggle $seq
set seq {}
for {set c 0} {$c < $nf + $WU} {incr c} {
    set v {}
    foreach p $data { lappend v $p 1 }
    lappend seq $v
}
# a static cell held draws only its leakage: nothing to compare at 10 %
if {$domino} { dict set pats held $seq }

set work $build/libpower/$corner
file mkdir $work
set ports [lrange [regexp -all -inline {\S+} [sim::instance $pex $cell]] 1 end-1]
set deck "* $cell $corner: energy for three activity patterns\n.include [sim::models $proc]\n.include $pex\n.temp $temp\n"
set meas ""; set k 0; set act [dict create]; set tmax 0
set step [expr {$domino ? $T : $T/2}]
dict for {name seq} $pats {
    set nodes {}
    foreach p $ports {
        switch -- $p {
            VGND - VNB { lappend nodes 0 }
            VPWR - VPB - V_REF - VPWRA { lappend nodes vdd_$k }
            default { lappend nodes [string tolower $p]_$k }
        }
    }
    append deck "X$k [join $nodes] $cell\nVdd$k vdd_$k 0 $vdd\n"
    foreach o $outs { append deck "Cl${o}_$k [string tolower $o]_$k 0 [nomload $o]p\n" }
    set N [llength $seq]
    set t0 [expr {$WU * $step}]; set t1 [expr {$N * $step}]
    set tmax [expr {max($tmax, $t1)}]
    # input sources
    foreach p $data {
        set r [expr {([lv $p] == $vdd ? 0.06 : 0.1) / 0.6}]
        set v0 [expr {[dict get [lindex $seq 0] $p] ? [lv $p] : 0}]
        set s "V${p}_$k [string tolower $p]_$k 0 PWL(0 $v0"
        set cur $v0
        for {set c 1} {$c < $N} {incr c} {
            set nv [expr {[dict get [lindex $seq $c] $p] ? [lv $p] : 0}]
            if {$nv == $cur} continue
            set te [expr {$c * $step + ($domino ? $DOFF : 0)}]
            append s " [ns $te] $cur [ns [expr {$te + $r}]] $nv"
            set cur $nv
        }
        append deck "$s)\n"
    }
    if {$domino} {
        set r [expr {0.06 / 0.6}]
        set s "V${clk}_$k [string tolower $clk]_$k 0 PWL(0 0"
        for {set c 0} {$c < $N} {incr c} {
            set tc [expr {$c * $T}]
            if {$c > 0} { append s " [ns $tc] [lv $clk] [ns [expr {$tc + $r}]] 0" }
            append s " [ns [expr {$tc + $T/2}]] 0 [ns [expr {$tc + $T/2 + $r}]] [lv $clk]"
        }
        append deck "$s)\n"
    }
    append meas "meas tran q$k INTEG i(vdd$k) FROM=[ns $t0] TO=[ns $t1]\n"
    # activities over the window [t0, t1]
    set win [expr {$t1 - $t0}]
    set a [dict create]
    foreach p $data {
        set tog 0; set hi 0
        for {set c $WU} {$c < $N} {incr c} {
            set b [dict get [lindex $seq $c] $p]
            if {$b != [dict get [lindex $seq [expr {$c-1}]] $p]} { incr tog }
            incr hi $b
        }
        dict set a $p [list [expr {$tog / $win}] [expr {double($hi) / ($N - $WU)}]]
    }
    foreach o $outs {
        set f [pfunc [dict get $pins $o]]
        # the output's value in each half cycle (domino: precharge, evaluate) or phase
        set vals {}
        for {set c [expr {$WU - 1}]} {$c < $N} {incr c} {
            set v [lindex $seq $c]
            if {$domino} {
                lappend vals [fval $f [concat $v [list $clk 0]]] [fval $f [concat $v [list $clk 1]]]
            } else { lappend vals [fval $f $v] }
        }
        # the first entries belong to the cycle before the window
        set skip [expr {$domino ? 2 : 1}]
        set tog 0; set hi 0
        for {set j $skip} {$j < [llength $vals]} {incr j} {
            if {[lindex $vals $j] != [lindex $vals [expr {$j-1}]]} { incr tog }
            incr hi [lindex $vals $j]
        }
        dict set a $o [list [expr {$tog / $win}] [expr {double($hi) / ([llength $vals] - $skip)}]]
    }
    dict set act $name [list $k $win $a]
    incr k
}
append deck ".tran 20p [ns $tmax] 0 100p\n.control\nrun\n$meas.endc\n.end\n"
set f $work/$cell.sp
set fh [open $f w]; puts -nonewline $fh $deck; close $fh
sim::spiceinit $work
set log [sim::ngspice $f]

# OpenSTA: a one-cell netlist per pattern (the same netlist, activities reset)
set vn $work/$cell.v
set fh [open $vn w]
set plist [concat [lmap p $ins {string tolower $p}] [expr {[dict exists $pins V_REF] ? "vref" : ""}] [lmap o $outs {string tolower $o}]]
puts $fh "module top ([join [lsearch -all -inline -not $plist {}] {, }]);"
puts $fh "  input [join [concat [lmap p $ins {string tolower $p}] [expr {[dict exists $pins V_REF] ? "vref" : ""}]] {, }];"
puts $fh "  output [join [lmap o $outs {string tolower $o}] {, }];"
set conns [lmap p [concat $ins $outs] {string cat . $p ( [string tolower $p] )}]
if {[dict exists $pins V_REF]} { lappend conns ".V_REF(vref)" }
puts $fh "  $cell u ([join $conns {, }]);\nendmodule"
close $fh
set st $work/$cell.sta.tcl
set fh [open $st w]
puts $fh "read_liberty $libfile\nread_verilog $vn\nlink_design top"
if {$domino} {
    puts $fh "create_clock -name clk -period $T \[get_ports [string tolower $clk]\]\nset_clock_transition 0.06 \[get_clocks clk\]"
}
foreach p $data { puts $fh "set_input_transition [expr {[lv $p] == $vdd ? 0.06 : 0.1}] \[get_ports [string tolower $p]\]" }
foreach o $outs { puts $fh "set_load [nomload $o] \[get_ports [string tolower $o]\]" }
if {[dict exists $pins V_REF]} { puts $fh "set_power_activity -input_ports vref -density 0 -duty 1" }
dict for {name x} $act {
    lassign $x k win a
    foreach p $data { lassign [dict get $a $p] d u; puts $fh "set_power_activity -input_ports [string tolower $p] -density $d -duty $u" }
    foreach o $outs { lassign [dict get $a $o] d u; puts $fh "set_power_activity -pins \[get_pins u/$o\] -density $d -duty $u" }
    puts $fh "puts \"pattern $name\"\nreport_power -instances \[get_cells u\] -digits 6"
}
close $fh
if {[catch {exec sta -no_init -no_splash -exit $st 2>@1} out]} { sim::die "libpower: OpenSTA failed on $st: $out" 2 }
set fh [open $work/$cell.sta.log w]; puts $fh $out; close $fh
set sta [dict create]; set cur ""
foreach line [split $out \n] {
    if {[regexp {^pattern (\w+)} $line -> cur]} continue
    if {$cur ne "" && [regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u\s*$} $line -> pi ps pl pt] && [string is double -strict $pt]} { dict set sta $cur [list $pi $ps $pl $pt] }
}
set bad 0; set lines {}
dict for {name x} $act {
    lassign $x k win a
    if {![regexp -nocase "\\mq$k\\s*=\\s*(\\S+)" $log -> q] || ![dict exists $sta $name]} { sim::die "libpower $cell $corner: no result for pattern $name (see $f.log, $work/$cell.sta.log)" 2 }
    set esim [expr {-$q * $vdd * 1e15}]
    lassign [dict get $sta $name] pi ps pl pt
    set esta [expr {$pt * $win * 1e-9 * 1e15}]
    set err [expr {abs($esta - $esim) / abs($esim)}]
    set ok [expr {$err <= $TOL}]
    if {!$ok} { incr bad }
    set ncyc [expr {round($win / $T)}]
    lappend lines [format "libpower %s %s %-6s: simulated %.2f fJ over %d cycles (%.3f fJ/cycle); OpenSTA %.2f fJ (internal %.2f, switching %.2f, leakage %.4f), off by %+.1f %% (limit 10 %%): %s" \
        $cell $corner $name $esim $ncyc [expr {$esim/$ncyc}] $esta [expr {$pi*$win*1e6}] [expr {$ps*$win*1e6}] [expr {$pl*$win*1e6}] [expr {100*($esta-$esim)/abs($esim)}] [expr {$ok ? "pass" : "FAIL"}]]
}
set fh [open $work/$cell.txt w]; puts $fh [join $lines \n]; close $fh
puts [join $lines \n]
exit [expr {$bad ? 1 : 0}]
