# Simulation sign-off of the sequential and power-gating cells (those whose
# schematic carries "* @pg <kind>"), on the Magic extraction with parasitics
# (build/ext/<cell>.pex.spice), in ngspice, at one corner.
#
#   kind header  no logic: a stated DC test.  On-resistance (SLEEP 0, VPWRA
#                at VDD, VPWR held 50 mV below it: Ron = 50 mV / I) and
#                off-leakage (SLEEP = VPWRA = VDD, VPWR at 0: the current out
#                of VPWRA), each against the schematic's stated bound
#                "* @ron <corner> <max ohm>" / "* @ioff <corner> <max A>".
#   kind bleeder no logic: a stated DC test.  On-resistance (SLEEP at VDD,
#                VPWR held at 50 mV: Ron = 50 mV / I) and off-leakage (SLEEP
#                0, VPWR at VDD: the current into VPWR), against the
#                schematic's stated bounds as for a header.
#   kind aobuf   X follows A with VPWR up, and while VPWR (and VPB) are
#                ramped down to 0 and held there: the output is powered from
#                VPWRA and must keep its level.
#   kind iso     every (A, SLEEP) vector from every other with VPWR up; then
#                SLEEP high, VPWR collapsed, A floating (driven at VDD/2) and
#                toggling: X must stay clamped at 0; wake, X = A again.
#   kind retff   D -> Q on rising CLK edges, asynchronous reset with CLK high
#                and low, then two retention cycles (Q = 1, then Q = 0):
#                SAVE pulse, VPWR ramped below 0.1 V and held, VPWR back,
#                RESTORE pulse, Q must read the saved value, then one more
#                clock edge; a save of 0 first, so that each retention save
#                writes into a balloon holding the other value.  The gated
#                inputs (CLK, D, RESET_B) are driven by sources that
#                collapse with VPWR; SAVE / RESTORE are
#                always-on.  Also measured (reported): CLK->Q, RESET_B->Q,
#                setup and hold of D.
# For the logic kinds the expected outputs come from the cell's Verilog
# model: Icarus Verilog runs the same stimulus (A floating is 1'bx there) and
# its outputs at the sample times are the reference.  High means >= 90 % of
# VDD, low <= 10 %; samples the model leaves undefined (Q during sleep) are
# not checked.  Supply currents while asleep are reported.
#
# usage: tclsh checks/simseq.tcl [-timing] CELL CORNER [NETLIST]
#        (NETLIST: another netlist holding .subckt CELL, e.g. the schematic,
#        for sizing runs; the default is the extraction.  -timing: for the
#        retention flop also sweep D against CLK for its setup and hold
#        times, reported; not part of the sign-off run)
# Writes build/sim/<cell>.<corner>.seq.txt; exit 1 when the check fails,
# 2 when it cannot run.
source [file join [file dirname [info script]] simlib.tcl]

set timing [expr {[lsearch -exact $argv -timing] >= 0}]
lassign [lsearch -all -inline -not -exact $argv -timing] cell corner netlist
if {$cell eq "" || $corner eq ""} { sim::die "usage: tclsh checks/simseq.tcl \[-timing\] CELL CORNER \[NETLIST\]" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set pex [expr {$netlist eq "" ? "$build/ext/$cell.pex.spice" : [file normalize $netlist]}]
set sch $build/sch/$cell.spice
set vmod $::env(NW_ROOT)/verilog/$cell.v
foreach f [list $pex $sch $vmod] { if {![file exists $f]} { sim::die "simseq $cell: missing $f" 2 } }

# header lines of the schematic
set kind ""; set stated [dict create]
set fh [open $sch]
foreach line [split [read $fh] \n] {
    regexp {^\*\s*@pg\s+(\S+)} $line -> kind
    if {[regexp {^\*\s*@(ron|ioff)\s+(\S+)\s+(\S+)} $line -> k c v]} { dict set stated $k $c $v }
}
close $fh
if {$kind ni {header bleeder aobuf iso retff}} { sim::die "simseq $cell: schematic states no known \"* @pg <kind>\" (header bleeder aobuf iso retff)" 2 }

set work $build/sim/$cell.$corner.seq
file delete -force $work
file mkdir $work
set out $build/sim/$cell.$corner.seq.txt
file delete -force $out
set lines [list "cell $cell kind $kind corner $corner process $proc temp $temp vdd $vdd netlist [file tail $pex]"]
set fail 0
proc note {s} { lappend ::lines $s }
proc bad {s} { lappend ::lines "$s  FAIL"; incr ::fail }
proc finish {} {
    global out lines fail cell corner
    lappend lines [expr {$fail ? "result FAIL ($fail)" : "result PASS"}]
    set fh [open $out w]; puts $fh [join $lines \n]; close $fh
    if {$fail} {
        foreach l [lrange [lsearch -all -inline -glob $lines "*FAIL"] 0 7] { puts stderr "  $l" }
        puts stderr "newswing: simseq $cell $corner: $fail checks failed (see $out)"
        exit 1
    }
    puts "simseq $cell $corner: pass"
    exit 0
}

# ports of the netlist's .subckt and an instance line with nodes mapped
set fh [open $pex]; set txt [read $fh]; close $fh
regsub -all {\n\+} $txt { } txt
if {![regexp -line "^\\.subckt $cell (.*)\$" $txt -> plist]} { sim::die "simseq: no .subckt $cell in $pex" 2 }
set sports [regexp -all -inline {\S+} $plist]
proc inst {name map} {
    global sports cell
    set nodes {}
    foreach p $sports { lappend nodes [expr {[dict exists $map $p] ? [dict get $map $p] : $p}] }
    return "X$name [join $nodes] $cell"
}
proc deckhead {f} {
    global proc temp pex
    set fh [open $f w]
    puts $fh "* simseq deck\n.include [sim::models $proc]\n.include $pex\n.temp $temp"
    # ngspice's default gmin (1e-12 S across every junction) adds pA of
    # false leakage: 1e-15 keeps the leakage figures the models' own
    puts $fh ".option gmin=1e-15"
    return $fh
}

# ===================== header, bleeder: DC test ==============================
# Two instances, on and off; the current through the meter source of each
# (METER_on / METER_off, the supply the switch draws from: - i(source)):
# Ron = 50 mV / I(on) with the switched node held 50 mV from its source,
# Ioff = I(off); each against the schematic's @ron / @ioff bound.
proc dc_switch {dv onmap offmap sources meter whaton whatoff} {
    global work stated corner cell
    set f $work/dc.sp
    set fh [deckhead $f]
    puts $fh [inst on $onmap]
    puts $fh [inst off $offmap]
    puts $fh $sources
    puts $fh "Vgnd VGND 0 0\nVnb VNB 0 0"
    puts $fh ".control\nop\nprint i(${meter}_on) i(${meter}_off)\n.endc\n.end"
    close $fh
    set o [sim::ngspice $f]
    set m [string tolower $meter]
    if {![regexp -nocase "i\\(${m}_on\\)\\s*=\\s*(\\S+)" $o -> ion] || ![regexp -nocase "i\\(${m}_off\\)\\s*=\\s*(\\S+)" $o -> ioff]} { sim::die "simseq $cell: no currents in $f.log" }
    set ion [expr {-$ion}]; set ioff [expr {-$ioff}]
    set ron [expr {$ion > 0 ? $dv/$ion : 1e30}]
    foreach {k v unit what} [list ron $ron ohm $whaton ioff $ioff A $whatoff] {
        set s [format "%-5s %-52s %.4g %s" $k $what $v $unit]
        if {![dict exists $stated $k $corner]} { bad "$s: the schematic states no @$k bound for $corner"; continue }
        set lim [dict get $stated $k $corner]
        append s "  (stated max $lim)"
        if {$v <= $lim} { note "$s  ok" } else { bad $s }
    }
    finish
}
set dv 0.05
# header: the current out of VPWRA
if {$kind eq "header"} {
    dc_switch $dv {SLEEP s_on VPWRA a_on VPWR v_on VPB v_on} {SLEEP s_off VPWRA a_off VPWR v_off VPB v_off} \
        "Vs_on s_on 0 0\nVa_on a_on 0 $vdd\nVv_on v_on 0 [expr {$vdd-$dv}]\nVs_off s_off 0 $vdd\nVa_off a_off 0 $vdd\nVv_off v_off 0 0" \
        Va "on-resistance (SLEEP 0, VPWR = VPWRA - 50 mV)" "off-leakage (SLEEP = VPWRA = $vdd V, VPWR 0)"
}
# bleeder: the current into VPWR
if {$kind eq "bleeder"} {
    dc_switch $dv {SLEEP s_on VPWR v_on VPB v_on} {SLEEP s_off VPWR v_off VPB v_off} \
        "Vs_on s_on 0 $vdd\nVv_on v_on 0 $dv\nVs_off s_off 0 0\nVv_off v_off 0 $vdd" \
        Vv "on-resistance (SLEEP $vdd V, VPWR at 50 mV)" "off-leakage (SLEEP 0, VPWR $vdd V)"
}

# ======================= logic kinds: event stimulus =========================
# events: {t pin value} (ns; value 0 / 1 / x), the VPWR supply as {t volts}
# breakpoints (linear between), samples {t tag}.  tag "chk" = compare with
# the model, "nochk" = report only.
set events {}; set samples {}; set vpwr {{0 1}}
# gated pins are driven by sources that collapse with VPWR; "x" on a free
# pin is VDD/2 (a floating node at its worst)
set gated {}
set sleeps {}
proc ev {t pin v} { lappend ::events [list $t $pin $v] }
proc sa {t {tag chk}} { lappend ::samples [list $t $tag] }
# a quiet stretch of sleep: the average current from VPWRA there is reported
set qwins {}
proc qwin {a b what} { lappend ::qwins [list $a $b $what] }
# VPWR off: ramp down from t over `r` ns, hold until t2, ramp up over r
proc sleep_window {t t2 {r 5}} {
    lappend ::vpwr [list $t 1] [list [expr {$t+$r}] 0] [list $t2 0] [list [expr {$t2+$r}] 1]
    lappend ::sleeps [list [expr {$t+$r}] $t2]
}

set ports [sim::verilog_ports $vmod]
set ins {}; set outs {}
foreach {dir name} $ports {
    if {$name eq "VPWRA"} continue
    if {$dir eq "input"} { lappend ins $name } else { lappend outs $name }
}
set T 0
switch -- $kind {
    aobuf {
        # A toggles with VPWR up, during the collapse, asleep, and on wake
        set t 0
        ev 0 A 0
        foreach v {1 0 1 0} { incr t 5; ev $t A $v; sa [expr {$t+4}] }
        # VPWR down at 26..31 with A high, asleep until 91; A quiet high
        # 31..50 and low 70..91 (VPWRA current measured there)
        incr t 5; ev $t A 1
        sleep_window [expr {$t+1}] [expr {$t+66}]
        foreach dt {4 10 20} { sa [expr {$t+$dt}] }
        qwin [expr {$t+15}] [expr {$t+24}] "A 1"
        incr t 25
        foreach v {0 1 0} { incr t 5; ev $t A $v; sa [expr {$t+4}] }
        sa [expr {$t+20}]
        qwin [expr {$t+14}] [expr {$t+24}] "A 0"
        incr t 40; ev $t A 1; sa [expr {$t+4}]
        incr t 5; ev $t A 0; sa [expr {$t+4}]
        set T [expr {$t+5}]
    }
    iso {
        # every vector from every other, VPWR up: 5 ns per vector
        set t 0
        ev 0 A 0; ev 0 SLEEP 0
        foreach a {0 1 2 3} { foreach b {0 1 2 3} {
            foreach v [list $a $b] { incr t 5; ev $t A [expr {$v>>1}]; ev $t SLEEP [expr {$v&1}]; sa [expr {$t+4}] }
        } }
        # sleep: SLEEP up with A high, VPWR collapses, A floats at VDD/2 and
        # toggles through 0 and 1, wake, SLEEP low
        incr t 5; ev $t A 1; ev $t SLEEP 0; sa [expr {$t+4}]
        incr t 5; ev $t SLEEP 1; sa [expr {$t+4}]
        sleep_window [expr {$t+5}] [expr {$t+65}]
        incr t 10; ev $t A x; sa [expr {$t+4}]; sa [expr {$t+9}]
        foreach v {0 1 x} { incr t 10; ev $t A $v; sa [expr {$t+4}]; sa [expr {$t+9}] }
        qwin [expr {$t+2}] [expr {$t+9}] "SLEEP 1, A floating at VDD/2"
        incr t 10; sa [expr {$t+4}]
        incr t 10; ev $t A 1; sa [expr {$t+4}]
        incr t 5; ev $t SLEEP 0; sa [expr {$t+4}]
        incr t 5; ev $t A 0; sa [expr {$t+4}]
        incr t 5; ev $t A 1; sa [expr {$t+4}]
        set T [expr {$t+5}]
    }
    retff {
        set gated {CLK D RESET_B}
        set P 10
        set t 0
        foreach p {CLK D RESET_B SAVE RESTORE} { ev 0 $p 0 }
        ev 2 RESET_B 1
        set edges {}
        # clock cycle k: rise at t, fall at t+P/2; D set 3 ns before the rise
        proc cyc {t d} {
            if {$d ne "-"} { ev [expr {$t-3}] D $d }
            ev $t CLK 1; ev [expr {$t+5}] CLK 0
            sa [expr {$t+4}]; sa [expr {$t+9}]
            lappend ::edges $t
        }
        set t 10
        foreach d {1 1 0 1 0 0 1} { cyc $t $d; incr t $P }
        # reset while CLK high (Q = 1 before), then while CLK low
        cyc $t 1
        ev [expr {$t+1}] RESET_B 0; ev [expr {$t+3.5}] RESET_B 1
        set ::rst_t [expr {$t+1}]
        sa [expr {$t+3}]; incr t $P
        cyc $t 1; incr t $P
        ev [expr {$t-4}] RESET_B 0; sa [expr {$t-2}]
        # a rising edge with RESET_B low: Q stays 0
        cyc $t 1; ev [expr {$t+3}] RESET_B 1; incr t $P
        cyc $t 1; incr t $P
        # a save of 0 with the domain awake: the balloon holds 0, so each
        # retention save below writes into a balloon holding the opposite
        # value (the save is ratioed: the balloon must not overwrite the
        # slave through the save devices)
        cyc $t 0; incr t $P
        ev [expr {$t-3}] SAVE 1; ev [expr {$t-2}] SAVE 0
        sa [expr {$t-1}]
        # retention cycles: capture v, save, sleep, wake, restore, one edge
        foreach v {1 0} {
            cyc $t $v; incr t $P
            # CLK low from here; SAVE 1 ns
            set ts [expr {$t-3}]
            ev $ts SAVE 1; ev [expr {$ts+1}] SAVE 0
            sa [expr {$ts+2}]
            # the domain goes on after the save: one more edge clocks in !v
            # (so Q after wake can only read v if the restore worked), then
            # everything collapses
            cyc [expr {$ts+6}] [expr {!$v}]
            sleep_window [expr {$ts+16}] [expr {$ts+56}]
            qwin [expr {$ts+46}] [expr {$ts+55}] "asleep holding $v"
            sa [expr {$ts+37}] nochk
            # wake: VPWR up at ts+61, RESTORE 1 ns at ts+64
            sa [expr {$ts+63.5}] nochk
            ev [expr {$ts+64}] RESTORE 1; ev [expr {$ts+65}] RESTORE 0
            lappend ::restores [list [expr {$ts+63.5}] [expr {$ts+67}] $v]
            sa [expr {$ts+67}]; sa [expr {$ts+69}]
            set t [expr {$ts+72}]
            cyc $t [expr {!$v}]; incr t $P
        }
        set T [expr {$t+2}]
    }
}
# vpwr: the VPWR supply level over time (fraction of VDD)
set vpwr [lsort -real -index 0 $vpwr]
set samples [lsort -real -index 0 $samples]

# ---- expected outputs: the Verilog model on the same stimulus ----------------
set tb $work/tb.v
set fh [open $tb w]
puts $fh "`timescale 1ns/1ps\nmodule tb;"
foreach i $ins { puts $fh "  reg $i;" }
foreach o $outs { puts $fh "  wire $o;" }
set conns [lmap i $ins {string cat ".$i\($i\)"}]
foreach o $outs { lappend conns ".$o\($o\)" }
lappend conns ".VPWRA(1'b1)"
puts $fh "  $cell dut ([join $conns {, }]);"
puts $fh "  initial begin"
set tl {}
foreach e $events { lappend tl [list [lindex $e 0] 0 $e] }
set k 0
foreach s $samples { lappend tl [list [lindex $s 0] 1 $k]; incr k }
set tl [lsort -real -index 0 [lsort -integer -index 1 $tl]]
set now 0.0
foreach item $tl {
    lassign $item t typ x
    if {$t > $now} { puts $fh "    #[format %.4f [expr {$t-$now}]];"; set now $t }
    if {$typ == 0} {
        lassign $x - p v
        puts $fh "    $p = 1'b$v;"
    } else {
        puts $fh "    \$display(\"S $x [join [lrepeat [llength $outs] %b] { }]\", [join $outs {, }]);"
    }
}
puts $fh "    \$finish;\n  end\nendmodule"
close $fh
if {[catch {exec iverilog -o $work/tb.vvp $tb $vmod 2>@1} e]} { sim::die "iverilog on $vmod: $e" }
set expect [dict create]
foreach line [split [exec vvp -n $work/tb.vvp] \n] {
    if {[regexp {^S (\d+) (.*)$} $line -> k vals]} { dict set expect $k [string trim $vals] }
}
if {[dict size $expect] != [llength $samples]} { sim::die "simseq $cell: the model gave [dict size $expect] samples of [llength $samples]" }

# ---- the ngspice deck ----------------------------------------------------------
set edge 0.05
proc pwl_of {pin} {
    # {t level} breakpoints of a pin's control (volts), step edges of `edge` ns
    global events edge vdd
    set pts {}
    set prev ""
    foreach e [lsort -real -index 0 $events] {
        lassign $e t p v
        if {$p ne $pin} continue
        set lv [expr {$v eq "x" ? $vdd/2.0 : ($v ? $vdd : 0.0)}]
        if {$prev eq ""} { lappend pts [list 0 $lv] } elseif {$lv != $prev} {
            lappend pts [list $t $prev] [list [expr {$t+$edge}] $lv]
        }
        set prev $lv
    }
    return $pts
}
proc pwl_str {pts {scale 1.0}} {
    set s {}
    set last -1
    foreach p $pts {
        lassign $p t v
        if {$t <= $last} { set t [expr {$last+0.001}] }
        lappend s "[format %.4f $t]n [format %.4f [expr {$v*$scale}]]"
        set last $t
    }
    return "PWL([join $s { }])"
}
set f $work/seq.sp
set tmeas {}
set fh [deckhead $f]
puts $fh [inst dut {}]
puts $fh "Vvpwra VPWRA 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0"
puts $fh "Vvpwr VPWR 0 [pwl_str $vpwr $vdd]\nVvpb VPB VPWR 0"
foreach i $ins {
    if {$i in $gated} {
        # a driver in the switched domain: its level collapses with VPWR
        puts $fh "Vc_$i c_$i 0 [pwl_str [pwl_of $i]]"
        puts $fh "B_$i $i 0 V = v(c_$i) * v(VPWR) / $vdd"
    } else {
        puts $fh "V_$i $i 0 [pwl_str [pwl_of $i]]"
    }
}
foreach o $outs { puts $fh "Cl_$o $o 0 5f" }
puts $fh ".tran 10p [format %.3f $T]n\n.control\nrun"
set k 0
foreach s $samples {
    foreach o $outs { puts $fh "meas tran s${k}_$o FIND v($o) AT=[format %.4f [lindex $s 0]]n" }
    puts $fh "meas tran s${k}_vpwr FIND v(VPWR) AT=[format %.4f [lindex $s 0]]n"
    incr k
}
# supply current from VPWRA in the quiet stretches of sleep
set k 0
foreach w $qwins {
    lassign $w a b
    puts $fh "meas tran iq$k AVG i(Vvpwra) FROM=[format %.4f $a]n TO=[format %.4f $b]n"
    incr k
}
# flop timing on the first rising / falling Q after a clock edge and the
# first reset
if {$kind eq "retff"} {
    set prevq ""
    set k 0
    set want {r 1 f 1}
    foreach s $samples {
        set q [dict get $expect $k]
        if {$prevq ne "" && $q ne $prevq && [lindex $s 1] eq "chk"} {
            # the clock edge just before this sample
            set te ""
            foreach e $edges { if {$e < [lindex $s 0]} { set te $e } }
            if {$te ne "" && [lindex $s 0] - $te < 5} {
                set dir [expr {$q ? "r" : "f"}]
                set edge_kw [expr {$q ? "RISE" : "FALL"}]
                if {[dict get $want $dir]} {
                    dict set want $dir 0
                    puts $fh "meas tran cq_$dir TRIG v(CLK) VAL=[expr {$vdd/2}] TD=[format %.3f [expr {$te-0.5}]]n RISE=1 TARG v(Q) VAL=[expr {$vdd/2}] TD=[format %.3f [expr {$te-0.5}]]n $edge_kw=1"
                    lappend tmeas cq_$dir
                }
            }
        }
        if {[lindex $s 1] eq "chk"} { set prevq $q }
        incr k
    }
    puts $fh "meas tran rq TRIG v(RESET_B) VAL=[expr {$vdd/2}] TD=[format %.3f [expr {$rst_t-0.5}]]n FALL=1 TARG v(Q) VAL=[expr {$vdd/2}] TD=[format %.3f [expr {$rst_t-0.5}]]n FALL=1"
    lappend tmeas rq
}
# combinational cells: the first output rise and fall caused by each input
# (awake, VPWR up)
if {$kind in {aobuf iso}} {
    # input changes: time -> {{pin value} ...}
    set changes [dict create]
    set cur [dict create]
    foreach ev [lsort -real -index 0 $events] {
        lassign $ev t pin v
        if {[dict exists $cur $pin] && [dict get $cur $pin] ne $v} { dict lappend changes $t [list $pin $v] }
        dict set cur $pin $v
    }
    set prev ""
    set k 0
    set done [dict create]
    foreach s $samples {
        set e [dict get $expect $k]
        if {$prev ne "" && $e ne $prev && $e in {0 1} && $prev in {0 1}} {
            # the last input change before this sample, if one pin alone
            # changed then
            set last ""
            foreach t [lsort -real [dict keys $changes]] { if {$t < [lindex $s 0]} { set last $t } }
            if {$last ne "" && [llength [dict get $changes $last]] == 1} {
                lassign [lindex [dict get $changes $last] 0] pin pv
                set last [list $last $pin $pv]
            } else { set last "" }
            lassign $last te pin pv
            set dir [expr {$e ? "r" : "f"}]
            if {$last ne "" && $pv in {0 1} && ![dict exists $done $pin$dir]} {
                dict set done $pin$dir 1
                set td [format %.3f [expr {$te-0.5}]]
                puts $fh "meas tran d_${pin}_$dir TRIG v($pin) VAL=[expr {$vdd/2}] TD=${td}n [expr {$pv ? "RISE" : "FALL"}]=1 TARG v([lindex $outs 0]) VAL=[expr {$vdd/2}] TD=${td}n [expr {$e ? "RISE" : "FALL"}]=1"
                lappend tmeas d_${pin}_$dir
            }
        }
        set prev $e
        incr k
    }
}
puts $fh ".endc\n.end"
close $fh
set o [sim::ngspice $f]
proc val {o name} {
    if {![regexp -nocase "\\m$name\\s*=\\s*(\\S+)" $o -> v]} { sim::die "simseq: no measurement $name (see the deck's log)" }
    return $v
}

# ---- compare ---------------------------------------------------------------------
set k 0
set insleep {}
foreach s $samples {
    lassign $s t tag
    set exp [split [dict get $expect $k] " "]
    set vp [val $o s${k}_vpwr]
    set row [format "%8.2f ns  VPWR %.3f" $t $vp]
    set asleep [expr {$vp < 0.1}]
    foreach o_ $outs e $exp {
        set v [val $o s${k}_$o_]
        append row [format "  %s=%.3f expect %s" $o_ $v $e]
        if {$tag ne "chk" || $e ni {0 1}} { append row " (not checked)"; continue }
        set ok [expr {$e ? $v >= 0.9*$vdd : $v <= 0.1*$vdd}]
        if {!$ok} { append row " FAIL"; incr fail } else { append row " ok" }
    }
    if {$asleep} { append row "  asleep" }
    note $row
    incr k
}
# every sleep window had VPWR below 0.1 V at a sample inside it
foreach w $sleeps {
    lassign $w a b
    set low 0
    set k 0
    foreach s $samples { if {[lindex $s 0] > $a && [lindex $s 0] < $b && [val $o s${k}_vpwr] < 0.1} { set low 1 }; incr k }
    if {$low} { note [format "sleep %.1f..%.1f ns: VPWR below 0.1 V  ok" $a $b] } else { bad [format "sleep %.1f..%.1f ns: VPWR never below 0.1 V" $a $b] }
}
set k 0
foreach w $qwins {
    lassign $w a b what
    note [format "asleep (VPWR 0), %s, %.1f..%.1f ns: I(VPWRA) %.4g A" $what $a $b [expr {-[val $o iq$k]}]]
    incr k
}
if {$kind in {aobuf iso}} {
    foreach m $tmeas {
        lassign [split [string range $m 2 end] _] pin dir
        note [format "delay %-6s -> %s %-4s %.1f ps (5 fF load, 50 ps input edges)" $pin [lindex $outs 0] [expr {$dir eq "r" ? "rise" : "fall"}] [expr {[val $o $m]*1e12}]]
    }
}
if {$kind eq "retff"} {
    foreach m $tmeas { note [format "timing %-5s %.1f ps (5 fF load, 50 ps input edges)" $m [expr {[val $o $m]*1e12}]] }
    # restore: Q before RESTORE (after power-up) and after
    foreach r $restores {
        lassign $r tb ta v
        set kb [lsearch -exact -index 0 $samples $tb]
        set ka [lsearch -exact -index 0 $samples $ta]
        note [format "retention of %d: Q after wake, before RESTORE %.3f V; after RESTORE %.3f V" $v [val $o s${kb}_Q] [val $o s${ka}_Q]]
    }
}

# ---- -timing: setup and hold of D against the rising CLK edge -------------
# One deck, a parameter swept in ngspice: a first edge at 1 ns clocks in the
# old value, D moves to the new one `tsu` before the edge at 4 ns (setup) or
# `th` after it (hold, D set up long before); Q is read 2 ns after the edge.
# Setup = the smallest tsu that still captures the new value; hold = the
# smallest th that still keeps the old one (20 ps steps).
if {$kind eq "retff" && $timing} {
    set f $work/timing.sp
    set fh [deckhead $f]
    puts $fh [inst dut {}]
    puts $fh ".param d0=0 d1=$vdd tsu=0.2n th=0.2n mode=0"
    puts $fh "Vvpwra VPWRA 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\nVvpwr VPWR 0 $vdd\nVvpb VPB VPWR 0"
    puts $fh "Vrb RESET_B 0 $vdd\nVsave SAVE 0 0\nVrestore RESTORE 0 0"
    puts $fh "Vclk CLK 0 PWL(0 0 1n 0 1.05n $vdd 2n $vdd 2.05n 0 4n 0 4.05n $vdd 5n $vdd 5.05n 0)"
    # setup: D d0 until 4n - tsu, then d1; hold: D d1 from 2.5n, back to d0 at 4n + th
    puts $fh "Bd D 0 V = (mode < 0.5) ? (time < 4n - tsu ? d0 : d1) : ((time < 2.5n) ? d0 : (time < 4n + th ? d1 : d0))"
    puts $fh "Cl_Q Q 0 5f"
    puts $fh ".control"
    set steps {}
    for {set ps 500} {$ps >= -300} {incr ps -20} { lappend steps ${ps}p }
    foreach {mode d0 d1 var} [list 0 0 $vdd tsu 0 $vdd 0 tsu 1 0 $vdd th 1 $vdd 0 th] {
        puts $fh "alterparam mode=$mode\nalterparam d0=$d0\nalterparam d1=$d1"
        puts $fh "foreach v [join $steps { }]\n alterparam $var = \$v\n reset\n tran 10p 6n\n meas tran q FIND v(Q) AT=6n\n echo \"R $mode $d1 \$v \$&q\"\nend"
    }
    puts $fh ".endc\n.end"
    close $fh
    set o [sim::ngspice $f]
    set res [dict create]
    foreach line [split $o \n] {
        if {[regexp {^R (\d) (\S+) (\S+)p (\S+)} $line -> mode d1 ps q]} { dict lappend res "$mode $d1" [list $ps $q] }
    }
    foreach key [dict keys $res] {
        lassign $key mode d1
        set want [expr {$mode == 0 ? $d1 : $d1}]
        # smallest step with Q = want, all larger steps also right
        set best ""
        foreach r [lsort -real -decreasing -index 0 [dict get $res $key]] {
            lassign $r ps q
            if {abs($q - $want) < 0.1*$vdd} { set best $ps } else { break }
        }
        set what [expr {$mode == 0 ? "setup" : "hold"}]
        set edge [expr {$d1 > 0 ? "D rising" : "D falling"}]
        if {$mode == 1} { set edge [expr {$d1 > 0 ? "D falling after the edge (Q keeps 1)" : "D rising after the edge (Q keeps 0)"}] }
        note [format "timing %-5s %-40s %s ps (20 ps steps)" $what $edge [expr {$best eq "" ? "> 500" : $best}]]
    }
}
finish
