# reports/vs_hd.md: our domino cells against the kit's static cells on one
# bench.  The kit cells are simulated from the kit's own SPICE netlists
# (libs.ref/sky130_fd_sc_hd/spice, no layout parasitics: the kit ships
# none); ours from their Magic extraction with parasitics.
#
# The bench, the same for every cell at a corner:
#   - VDD 1.80 V, V_REF = VDD (n = 0); every input (data and clock) a linear
#     ramp of 62.5 ps (50 ps 10-90 %) between 0 and 1.80 V, driven by an
#     ideal source; 5 fF on every compared output (X; SUM/S and COUT/CO);
#   - every input vector entered from every other vector (16 vector pairs
#     for AND2, 64 for the adder), one vector per 10 ns cycle; a domino
#     cell precharges in the first half of the cycle (CLK low; the data
#     change 0.5 ns into it) and evaluates in the second; a static cell gets
#     its new vector at the start of the cycle;
#   - the domino adders are a carry half and a sum half, the sum half on the
#     delayed clock of ssd_clkdly_1 (counted as part of the clock), its CON
#     from the carry half's CON;
#   - delay: from the 50 % point of the input edge that starts the event (a
#     data edge for a static cell, CLK for a domino cell) to the output's
#     50 % point, where 50 % is of the level the output reaches (VDD for a
#     full-swing output, the stated low end of the swing band for a
#     reduced-swing one: 1.05 V); mean and worst over every output edge of
#     the sequence;
#   - energy: every joule the sources deliver over the whole sequence --
#     supplies (VPWR and VPB; V_REF), the clock source (CLK, which drives
#     the CLK pins and ssd_clkdly_1), the data sources (the input pins'
#     charge) -- divided by the number of output transitions (a domino
#     output that evaluates high makes two: up in evaluate, down in the next
#     precharge).  The clock's share is reported in its own column and is
#     part of the total: a domino cell pays for its clock on every cycle,
#     whether its output switches or not.
#   - every sample is checked against the function (a bench that gives a
#     wrong value is reported as failing, not as a number).
# usage: tclsh char/vs_hd.tcl OUT.md   (NW_BUILD, NW_ROOT, PDK_ROOT, PDK)

source [file join [file dirname [file normalize [info script]]] .. checks simlib.tcl]
lassign $argv outmd
if {$outmd eq ""} { sim::die "usage: tclsh char/vs_hd.tcl OUT.md" 2 }
set B [file normalize $::env(NW_BUILD)]
set ROOT [file normalize $::env(NW_ROOT)]
set KIT $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if {![file exists $KIT]} { sim::die "no kit netlist $KIT" 2 }
set CORNERS {tt_025C_1v80 ss_100C_1v80}
set T 10.0       ;# ns per cycle
set RAMP 0.0625  ;# ns
set CL 5         ;# fF
set VRS 1.05     ;# V: 50 % reference of reduced-swing outputs = 0.5 x this
set WORK $B/vs_hd
file delete -force $WORK
file mkdir $WORK

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the kit subcircuit, verbatim, into the work folder (never the repository)
proc kit_subckt {name} {
    set txt [slurp $::KIT]
    if {![regexp "\n(\\.subckt $name .*?\n\\.ends)" $txt -> s]} { sim::die "no $name in $::KIT" 2 }
    return $s
}
proc ports_of {text name} {
    regsub -all {\n\+} $text { } text
    if {![regexp -line "^\\.subckt $name (.*)\$" $text -> p]} { sim::die "no .subckt $name" 2 }
    return [regexp -all -inline {\S+} $p]
}
# instance line: port -> net by map (supplies fixed)
proc inst {iname cell text map} {
    set nets {}
    foreach p [ports_of $text $cell] {
        switch $p {
            VPWR - VPB { lappend nets vpwr }
            VGND - VNB { lappend nets 0 }
            V_REF { lappend nets vref }
            default {
                if {![dict exists $map $p]} { sim::die "$cell: port $p not mapped" 2 }
                lappend nets [dict get $map $p]
            }
        }
    }
    return "$iname $nets $cell"
}
proc cellnet {cell} {
    set f $::B/ext/$cell.pex.spice
    if {![file exists $f]} { sim::die "missing $f (build the cell first)" 2 }
    return $f
}
proc area {cell} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set lef $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
        set re "MACRO $cell\n.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)"
    } else { set lef $::B/lef/$cell.lef; set re {SIZE\s+(\S+)\s+BY\s+(\S+)} }
    if {![regexp $re [slurp $lef] -> w h]} { sim::die "no SIZE of $cell in $lef" 2 }
    return [expr {$w*$h}]
}

# ---- functions ---------------------------------------------------------------
proc f_and2 {v} { set a [expr {($v>>1)&1}]; set b [expr {$v&1}]; return [dict create X [expr {$a&$b}]] }
proc f_fa {v} {
    set a [expr {($v>>2)&1}]; set b [expr {($v>>1)&1}]; set c [expr {$v&1}]
    return [dict create S [expr {$a^$b^$c}] CO [expr {($a&&$b)||($c&&($a||$b))}]]
}

# PWL source text from {t v ...} with t in ns
proc pwl_ns {pts} {
    set xs {}
    foreach {t v} $pts { lappend xs [format %.4fn $t] $v }
    return "PWL([join $xs { }])"
}

# ---- one bench deck -------------------------------------------------------------
# spec: dict with name, ins (data input nets, MSB first), outs {net level ...}
# (level = full | rs), domino 0/1, f (function proc), netlist (text of the
# instances), includes (files), area
proc bench {corner spec} {
    global T RAMP CL WORK
    lassign [sim::corner $corner] proc temp vdd
    set name [dict get $spec name]
    set ins [dict get $spec ins]; set nd [llength $ins]
    set domino [dict get $spec domino]
    set seq {}
    for {set a 0} {$a < (1<<$nd)} {incr a} { for {set b 0} {$b < (1<<$nd)} {incr b} { lappend seq $a $b } }
    set t0 $T
    set n [llength $seq]
    set tend [expr {$t0 + $n*$T}]
    # sources
    set pw [dict create]
    foreach i $ins { dict set pw $i [list 0 0] }
    set clk [list 0 0]
    set ev {}   ;# {kind t outnet dir}: events to measure
    set samples {}
    set prev [lindex $seq 0]  ;# state before t0: vector 0 applied from t = 0
    # initial vector
    foreach i $ins { dict set pw $i [list 0 [expr {(([lindex $seq 0] >> ($nd-1-[lsearch $ins $i])) & 1) ? $vdd : 0}]] }
    set k 0
    set prevout [dict create]
    foreach {o lv} [dict get $spec outs] { dict set prevout $o [expr {$domino ? 0 : [dict get [[dict get $spec f] [lindex $seq 0]] $o]}] }
    foreach v $seq {
        set ts [expr {$t0 + $k*$T}]
        set tdat [expr {$domino ? $ts + 0.5 : $ts}]
        foreach i $ins {
            set b [expr {($v >> ($nd-1-[lsearch $ins $i])) & 1}]
            set last [lindex [dict get $pw $i] end]
            if {($b ? $vdd : 0) != $last} { dict lappend pw $i $tdat $last [expr {$tdat+$RAMP}] [expr {$b ? $vdd : 0}] }
        }
        set exp [[dict get $spec f] $v]
        if {$domino} {
            # CLK falls at ts (precharge), rises at ts + T/2 (evaluate)
            if {$k > 0} { lappend clk $ts $vdd [expr {$ts+$RAMP}] 0 }
            lappend clk [expr {$ts+$T/2}] 0 [expr {$ts+$T/2+$RAMP}] $vdd
            foreach {o lv} [dict get $spec outs] {
                # precharge: an output high from the last evaluate falls at ts
                if {[dict get $prevout $o]} { lappend ev [list [expr {$ts+$RAMP/2}] $o fall] }
                if {[dict get $exp $o]} { lappend ev [list [expr {$ts+$T/2+$RAMP/2}] $o rise] }
                lappend samples [list [expr {$ts+$T/2-0.2}] $o 0]
                lappend samples [list [expr {$ts+$T-0.2}] $o [dict get $exp $o]]
                dict set prevout $o [dict get $exp $o]
            }
        } else {
            foreach {o lv} [dict get $spec outs] {
                set e [dict get $exp $o]
                if {$e != [dict get $prevout $o]} { lappend ev [list [expr {$ts+$RAMP/2}] $o [expr {$e ? "rise" : "fall"}]] }
                lappend samples [list [expr {$ts+$T-0.2}] $o $e]
                dict set prevout $o $e
            }
        }
        incr k
    }
    if {$domino} {
        # the last precharge, so every evaluated output also falls
        lappend clk $tend $vdd [expr {$tend+$RAMP}] 0
        foreach {o lv} [dict get $spec outs] { if {[dict get $prevout $o]} { lappend ev [list [expr {$tend+$RAMP/2}] $o fall] } }
        set tstop [expr {$tend + $T/2}]
    } else { set tstop $tend }
    set dir $WORK/$corner; file mkdir $dir
    set f $dir/$name.sp
    set fh [open $f w]
    puts $fh "* vs_hd bench $name $corner\n.include [sim::models $proc]"
    foreach inc [dict get $spec includes] { puts $fh ".include $inc" }
    puts $fh ".temp $temp\nVvpwr vpwr 0 $vdd\nVvref vref 0 $vdd\nVvdly vdly 0 $vdd"
    puts $fh [dict get $spec netlist]
    foreach {o lv} [dict get $spec outs] { puts $fh "Cl_$o [string tolower $o] 0 ${CL}f" }
    foreach i $ins {
        set pts [dict get $pw $i]
        puts $fh "V$i [string tolower $i] 0 [pwl_ns $pts]"
    }
    if {$domino} { puts $fh "Vclk clk 0 [pwl_ns $clk]" }
    puts $fh ".tran 20p [format %.6g $tstop]n\n.control\nrun"
    # energy: supplies, clock, data sources, over [t0, tstop]
    set from [format %.6g [expr {$t0 - 0.5}]]n
    puts $fh "meas tran q_vpwr INTEG i(vvpwr) FROM=$from TO=[format %.6g $tstop]n"
    puts $fh "meas tran q_vref INTEG i(vvref) FROM=$from TO=[format %.6g $tstop]n"
    puts $fh "meas tran q_vdly INTEG i(vvdly) FROM=$from TO=[format %.6g $tstop]n"
    if {$domino} {
        puts $fh "let ip_clk = -i(vclk)"
        puts $fh "let q_clk = (ip_clk + abs(ip_clk)) / 2"
        puts $fh "meas tran e_clk INTEG q_clk FROM=$from TO=[format %.6g $tstop]n"
    }
    set j 0
    foreach i $ins {
        puts $fh "let ip_d$j = -i(v$i)"
        puts $fh "let q_d$j = (ip_d$j + abs(ip_d$j)) / 2"
        puts $fh "meas tran e_d$j INTEG q_d$j FROM=$from TO=[format %.6g $tstop]n"
        incr j
    }
    set j 0
    foreach s $samples {
        lassign $s t o e
        puts $fh "meas tran s$j FIND v([string tolower $o]) AT=[format %.6g $t]n"
        incr j
    }
    set j 0
    foreach e $ev {
        lassign $e t o d
        set lv [dict get [dict get $spec outs] $o]
        set th [expr {$lv eq "rs" ? 0.5*$::VRS : 0.5*$vdd}]
        puts $fh "meas tran d$j TRIG AT=[format %.6g $t]n TARG v([string tolower $o]) VAL=$th [string toupper $d]=1 TD=[format %.6g [expr {$t - $RAMP/2}]]n"
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    return [list $f $spec $samples $ev $vdd]
}

# a measured value from an ngspice log, "" if it failed
proc val {log n} {
    if {[regexp -nocase "\\m$n\\s*=\\s*(\\S+)" $log -> v] && [string is double -strict $v]} { return $v }
    return ""
}
proc results {job} {
    lassign $job f spec samples ev vdd
    set log [slurp $f.log]
    set r [dict create ok 1]
    set evpwr [val $log q_vpwr]; set evref [val $log q_vref]
    if {$evpwr eq ""} { sim::die "vs_hd: no energy measured in $f.log" 1 }
    set esup [expr {-$vdd*($evpwr + $evref)}]
    set edly [expr {-$vdd*[val $log q_vdly]}]
    # a driver's supply delivers VDD x the charge it pushes into the pin
    set eclk 0.0
    if {[dict get $spec domino]} { set eclk [expr {$vdd*[val $log e_clk]}] }
    set edat 0.0
    for {set j 0} {$j < [llength [dict get $spec ins]]} {incr j} { set edat [expr {$edat + $vdd*[val $log e_d$j]}] }
    # samples
    set bad 0; set j 0
    foreach s $samples {
        lassign $s t o e
        set v [val $log s$j]
        set lv [dict get [dict get $spec outs] $o]
        set th [expr {$lv eq "rs" ? 0.5*$::VRS : 0.5*$vdd}]
        if {$v eq "" || ($e ? $v < $th : $v > 0.1*$vdd)} { incr bad }
        incr j
    }
    # delays
    set rise {}; set fall {}; set j 0
    foreach e $ev {
        lassign $e t o d
        set v [val $log d$j]
        if {$v eq ""} { incr bad } else { lappend [expr {$d eq "rise" ? "rise" : "fall"}] [expr {$v*1e9}] }
        incr j
    }
    set ntr [llength $ev]
    dict set r bad $bad
    dict set r ntr $ntr
    dict set r esup $esup; dict set r eclk $eclk; dict set r edat $edat
    dict set r etot [expr {$esup + $eclk + $edat}]
    dict set r edly $edly
    dict set r ncyc [expr {[llength $samples] / [dict size [dict get $spec outs]] / ([dict get $spec domino] ? 2 : 1)}]
    dict set r rise $rise; dict set r fall $fall
    return $r
}

# ---- the benches ------------------------------------------------------------------
proc spec_and2_hd {} {
    set s [kit_subckt sky130_fd_sc_hd__and2_1]
    set f $::WORK/sky130_fd_sc_hd__and2_1.spice
    set fh [open $f w]; puts $fh $s; close $fh
    dict create name sky130_fd_sc_hd__and2_1 ins {A B} outs {X full} domino 0 f f_and2 \
        includes [list $f] netlist [inst X1 sky130_fd_sc_hd__and2_1 $s {A a B b X x}] \
        area [area sky130_fd_sc_hd__and2_1] parts sky130_fd_sc_hd__and2_1
}
proc spec_and2 {cell} {
    set p [cellnet $cell]
    set lv [expr {[string match dom_* $cell] ? "full" : "rs"}]
    dict create name $cell ins {A B} outs [list X $lv] domino 1 f f_and2 includes [list $p] \
        netlist [inst X1 $cell [slurp $p] {A a B b CLK clk X x}] area [area $cell] parts $cell
}
proc spec_fa_hd {} {
    set s [kit_subckt sky130_fd_sc_hd__fa_1]
    set f $::WORK/sky130_fd_sc_hd__fa_1.spice
    set fh [open $f w]; puts $fh $s; close $fh
    dict create name sky130_fd_sc_hd__fa_1 ins {A B CI} outs {S full CO full} domino 0 f f_fa \
        includes [list $f] netlist [inst X1 sky130_fd_sc_hd__fa_1 $s {A a B b CIN ci COUT co SUM s}] \
        area [area sky130_fd_sc_hd__fa_1] parts sky130_fd_sc_hd__fa_1
}
proc spec_fa {fam} {
    set c ${fam}_fa_carry_1; set s ${fam}_fa_sum_1; set d ssd_clkdly_1
    set pc [cellnet $c]; set ps [cellnet $s]; set pd [cellnet $d]
    set lv [expr {$fam eq "dom" ? "full" : "rs"}]
    set nl [inst X1 $c [slurp $pc] {A a B b CI ci CLK clk CO co CON con}]
    append nl "\n[inst X2 $s [slurp $ps] {A a B b CI ci CON con CLK clkd S s}]"
    set x3 [inst X3 $d [slurp $pd] {CLK clk CLKD clkd}]
    regsub -all {\mvpwr\M} $x3 vdly x3
    append nl "\n$x3"
    dict create name ${fam}_fa ins {A B CI} outs [list S $lv CO $lv] domino 1 f f_fa \
        includes [list $pc $ps $pd] netlist $nl \
        area [expr {[area $c] + [area $s]}] clkarea [area $d] parts "$c + $s (+ $d)"
}

set specs {}
lappend specs [spec_and2_hd]
foreach c {dom_and2_1 rjb_and2_1 ssd_and2_1 ssdv_and2_1} { lappend specs [spec_and2 $c] }
set have_fa [expr {[file exists $B/ext/ssd_clkdly_1.pex.spice]}]
if {$have_fa} {
    lappend specs [spec_fa_hd]
    foreach fam {dom rjb ssd ssdv} { lappend specs [spec_fa $fam] }
}

set jobs {}
foreach k $CORNERS { foreach s $specs { lappend jobs [bench $k $s] } }
# run in parallel: one ngspice per deck
set np 2; catch { set np [exec nproc] }; if {$np > 8} { set np 8 }
set list $WORK/decks.txt
set fh [open $list w]; foreach j $jobs { puts $fh [lindex $j 0] }; close $fh
file copy -force $B/models/spiceinit $WORK/.spiceinit
foreach k $CORNERS { file copy -force $B/models/spiceinit $WORK/$k/.spiceinit }
exec xargs -P $np -n 1 sh -c {cd "$(dirname "$0")" && OMP_NUM_THREADS=1 ngspice -b "$(basename "$0")" > "$0.log" 2>&1} < $list

# ---- report ------------------------------------------------------------------------
proc mean {l} { if {![llength $l]} { return "-" }; set s 0; foreach x $l { set s [expr {$s+$x}] }; return [format %.3f [expr {$s/[llength $l]}]] }
proc worst {l} { if {![llength $l]} { return "-" }; return [format %.3f [tcl::mathfunc::max {*}$l]] }
set L "# Our domino cells against sky130_fd_sc_hd\n\n"
append L "Regenerated by `make` (char/vs_hd.tcl); do not edit.\n\n"
append L "**Bench** (the same for every cell at a corner): VDD = 1.80 V, V_REF = VDD (n = 0);\n"
append L "every input and the clock a 50 ps (10-90 %) linear edge between 0 and 1.80 V\n"
append L "from an ideal source (full-swing inputs for every cell, reduced-swing ones too);\n"
append L "5 fF on each compared output; every input vector entered from every other\n"
append L "vector, one vector per 10 ns cycle (16 vector pairs for AND2, 64 for the adder).\n"
append L "A domino cell precharges in the first half of each cycle and evaluates in the\n"
append L "second; a static cell gets its new vector at the start of the cycle. The kit cells\n"
append L "are simulated from the kit's SPICE netlists (libs.ref/sky130_fd_sc_hd/spice,\n"
append L "which carry no wiring parasitics); ours from their Magic extraction with\n"
append L "parasitic capacitances, so the comparison slightly favours the kit cells.\n\n"
append L "**Delay**: from the 50 % point of the edge that starts the event (a data input\n"
append L "for a static cell, CLK for a domino cell) to the output's 50 % point; 50 % of VDD\n"
append L "for a full-swing output, of 1.05 V (the low end of the stated swing band) for a\n"
append L "reduced-swing one. Mean and worst over every output edge of the sequence.\n\n"
append L "**Energy per output transition** = every joule the sources deliver over the\n"
append L "sequence (VPWR + VPB + V_REF supplies) plus what the drivers of the clock and of\n"
append L "the data inputs would draw from a 1.80 V supply (VDD x the charge each ideal source\n"
append L "pushes into its pins: an ideal ramp source would otherwise take back on the\n"
append L "falling edge what it gave on the rising one), / the number of output\n"
append L "transitions. A domino output that\n"
append L "evaluates high makes two transitions (up in evaluate, down in the next\n"
append L "precharge); cycles whose output stays low still pay for the clock. The clock\n"
append L "pins column is the clock driver's share of that total (the CLK pins of the\n"
append L "cells and, for the adders, of ssd_clkdly_1); it is counted, not left out.\n"
append L "Energy per cycle = the same total / the number of cycles. The domino adders need\n"
append L "the delayed clock of ssd_clkdly_1 for their sum half; one ssd_clkdly_1 serves a\n"
append L "row of sum halves, so its own supply energy is shown apart, per cycle, and in the\n"
append L "last energy column charged whole to this one adder (the worst case).\n\n"
if {!$have_fa} { append L "(ssd_clkdly_1 is not built: the adder comparison is left out.)\n\n" }
foreach k $CORNERS {
    append L "## $k\n\n"
    append L "| cell | outputs | area (um2) | rise delay mean / worst (ns) | fall delay mean / worst (ns) | energy per output transition (fJ) | of which clock pins (fJ) | of which data inputs (fJ) | energy per cycle (fJ) | ssd_clkdly_1 per cycle (fJ) | energy per output transition with ssd_clkdly_1 (fJ) | all samples right |\n"
    append L "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach j $jobs {
        lassign $j f spec
        if {[file tail [file dirname $f]] ne $k} continue
        set r [results $j]
        set ntr [dict get $r ntr]
        set per [expr {$ntr ? [format %.2f [expr {[dict get $r etot]/$ntr*1e15}]] : "-"}]
        set clk [expr {$ntr ? [format %.2f [expr {[dict get $r eclk]/$ntr*1e15}]] : "-"}]
        set dat [expr {$ntr ? [format %.2f [expr {[dict get $r edat]/$ntr*1e15}]] : "-"}]
        set cyc [format %.2f [expr {[dict get $r etot]/[dict get $r ncyc]*1e15}]]
        set hasdly [dict exists $spec clkarea]
        set dly [expr {$hasdly ? [format %.2f [expr {[dict get $r edly]/[dict get $r ncyc]*1e15}]] : "-"}]
        set wdly [expr {$hasdly && $ntr ? [format %.2f [expr {([dict get $r etot]+[dict get $r edly])/$ntr*1e15}]] : $per}]
        set outs [join [lmap {o l} [dict get $spec outs] {expr {$l eq "rs" ? "$o (reduced)" : $o}}] ", "]
        set ar [format %.2f [dict get $spec area]]
        if {[dict exists $spec clkarea]} { append ar " (+ [format %.2f [dict get $spec clkarea]] clkdly)" }
        append L "| [dict get $spec parts] | $outs | $ar | [mean [dict get $r rise]] / [worst [dict get $r rise]] | [mean [dict get $r fall]] / [worst [dict get $r fall]] | $per | $clk | $dat | $cyc | $dly | $wdly | [expr {[dict get $r bad] ? "NO ([dict get $r bad] wrong)" : "yes"}] |\n"
    }
    append L "\n"
}
set fh [open $outmd.tmp w]; puts -nonewline $fh $L; close $fh
file rename -force $outmd.tmp $outmd
puts "wrote $outmd"
