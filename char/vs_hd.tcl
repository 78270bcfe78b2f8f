# reports/vs_hd.md: our domino cells against the kit's static cells on one
# bench, on equal terms.
#
# Netlists: ours from their Magic extraction with parasitics
# (build/ext/<cell>.pex.spice); the kit's cells twice: extracted from the
# kit's own layouts (libs.ref/sky130_fd_sc_hd/mag) by checks/extract.tcl,
# the extraction we use for ours (ext2spice cthresh 0), into
# build/vs_hd/kit/, and from the kit's schematic netlists
# (libs.ref/sky130_fd_sc_hd/spice, no wiring).  Areas: ours from our LEF,
# the kit's from the kit's LEF.
#
# The bench, the same for every cell at a corner:
#   - VDD 1.80 V, V_REF = VDD (n = 0); the clock a linear edge of 62.5 ps
#     (50 ps 10-90 %) between 0 and VDD; every data input the same edge
#     between 0 and the level the cell's Liberty states for that pin
#     (input_signal_level: 1.05 V for our reduced-swing inputs, VDD for the
#     kit's and full-swing ones); 5 fF on every compared output;
#   - one vector per 10 ns cycle; a domino cell precharges in the first
#     half of the cycle (CLK low; the data change 0.5 ns into it) and
#     evaluates in the second; a static cell gets its new vector at the
#     start of the cycle;
#   - the domino adders are a carry half and a sum half, the sum half on the
#     delayed clock of ssd_clkdly_1 (its supply counted apart), its CON from
#     the carry half's CON;
#   - patterns: "pairs" (every vector entered from every other: 16 cycles
#     for AND2, 64 for the adder; delays and energy per output transition),
#     "toggle" (all inputs 1, 0, 1, ...: the output toggles every cycle),
#     "held" (all inputs 1 every cycle: the output held at 1), "random" (a
#     random vector every cycle, fixed seed, 32 cycles); 2 warm-up cycles
#     first, not counted;
#   - delay: from the 50 % point of the edge that starts the event (a data
#     edge for a static cell, CLK for a domino cell) to the output's 50 %
#     point, 50 % of the level the Liberty states for the output;
#   - energy: every supply of the cell (VPWR, VPB, V_REF) plus what the
#     drivers of the clock and of the data inputs draw: a driver pulling a
#     pin up draws VDD x the charge it delivers from the start of its rising
#     edge to the start of its falling edge (a CMOS driver's pull-up, or a
#     clamped reduced-swing output's, takes that charge from VDD; the
#     pull-down takes nothing), counted the same way for every cell;
#   - every sample is checked against the function (a bench that gives a
#     wrong value is reported as failing, not as a number).
# usage: tclsh char/vs_hd.tcl OUT.md LIB_TT LIB_SS   (NW_BUILD, NW_ROOT, PDK_ROOT, PDK)

source [file join [file dirname [file normalize [info script]]] .. checks simlib.tcl]
source [file join [file dirname [file normalize [info script]]] lib libparse.tcl]
lassign $argv outmd libtt libss
if {$outmd eq "" || $libss eq ""} { sim::die "usage: tclsh char/vs_hd.tcl OUT.md LIB_TT LIB_SS" 2 }
set B [file normalize $::env(NW_BUILD)]
set ROOT [file normalize $::env(NW_ROOT)]
set KITREF $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd
set KIT $KITREF/spice/sky130_fd_sc_hd.spice
foreach f [list $KIT $KITREF/lef/sky130_fd_sc_hd.lef $libtt $libss] { if {![file exists $f]} { sim::die "vs_hd: missing $f" 2 } }
set CORNERS {tt_025C_1v80 ss_100C_1v80}
set LIBS [dict create tt_025C_1v80 $libtt ss_100C_1v80 $libss]
set T 10.0       ;# ns per cycle
set RAMP 0.0625  ;# ns
set CL 5         ;# fF
set WU 2         ;# warm-up cycles, not counted
set WORK $B/vs_hd
file delete -force $WORK
file mkdir $WORK

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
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
# area: ours from our LEF, the kit's from the kit's LEF (its own MACRO only)
proc area {cell} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set txt [slurp $::KITREF/lef/sky130_fd_sc_hd.lef]
        set a [string first "MACRO $cell\n" $txt]
        if {$a < 0} { sim::die "no MACRO $cell in the kit LEF" 2 }
        set e [string first "END $cell" $txt $a]
        set txt [string range $txt $a $e]
    } else { set txt [slurp $::B/lef/$cell.lef] }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $txt -> w h]} { sim::die "no SIZE of $cell" 2 }
    return [expr {$w*$h}]
}
# the kit cell from the kit's schematic netlist, into the work folder
proc kit_sch {name} {
    set txt [slurp $::KIT]
    if {![regexp "\n(\\.subckt $name .*?\n\\.ends)" $txt -> s]} { sim::die "no $name in $::KIT" 2 }
    set f $::WORK/kit/$name.sch.spice
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh $s; close $fh
    return $f
}
# the kit cell extracted from the kit's layout with our extraction
proc kit_ext {name} {
    set out $::WORK/kit
    file mkdir $out
    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc]
    set ::env(CELL) $name; set ::env(NW_MAGDIR) $::KITREF/mag
    set keep $::env(NW_BUILD); set ::env(NW_BUILD) $out
    set rc [catch {exec {*}$magic $::ROOT/checks/extract.tcl > $out/$name.extract.log 2>@1} e]
    set ::env(NW_BUILD) $keep
    unset ::env(CELL) ::env(NW_MAGDIR)
    set f $out/ext/$name.pex.spice
    if {$rc || ![file exists $f]} { sim::die "vs_hd: Magic extraction of $name failed (see $out/$name.extract.log)" 2 }
    # the extracted subcircuit takes the name the bench uses
    set txt [string map [list ".subckt $name " ".subckt ${name}_ext " ".ends" ".ends"] [slurp $f]]
    set g $out/$name.ext.spice
    set fh [open $g w]; puts -nonewline $fh $txt; close $fh
    return $g
}
# Liberty levels of a cell's pins at a corner: dict pin -> V
proc levels {corner cell} {
    global LEVELS
    if {![info exists LEVELS($corner)]} {
        set r [lib::read [dict get $::LIBS $corner]]
        set vm [dict create]
        foreach s [lindex $r 3] { if {[lindex $s 0] eq "complex" && [lindex $s 1] eq "voltage_map"} { dict set vm [lindex $s 2 0] [lindex $s 2 1] } }
        set LEVELS($corner) [list $r $vm]
    }
    lassign $LEVELS($corner) r vm
    lassign [sim::corner $corner] proc temp vdd
    set out [dict create]
    set cg [lib::group $r cell $cell]
    if {$cg eq ""} { sim::die "vs_hd: no cell $cell in [dict get $::LIBS $corner]" 2 }
    foreach p [lib::groups $cg pin] {
        set v $vdd
        foreach a {input_signal_level output_signal_level} { set n [lib::attr $p $a]; if {$n ne ""} { set v [dict get $vm $n] } }
        dict set out [lindex $p 2 0] $v
    }
    return $out
}

# ---- functions ---------------------------------------------------------------
proc f_and2 {v} { set a [expr {($v>>1)&1}]; set b [expr {$v&1}]; return [dict create X [expr {$a&$b}]] }
proc f_fa {v} {
    set a [expr {($v>>2)&1}]; set b [expr {($v>>1)&1}]; set c [expr {$v&1}]
    return [dict create S [expr {$a^$b^$c}] CO [expr {($a&&$b)||($c&&($a||$b))}]]
}
proc pwl_ns {pts} {
    set xs {}
    foreach {t v} $pts { lappend xs [format %.4fn $t] $v }
    return "PWL([join $xs { }])"
}
# the vector sequence of a pattern (nd data bits), warm-up included
proc sequence {pattern nd} {
    global WU
    set all [expr {(1<<$nd) - 1}]
    switch $pattern {
        pairs {
            set seq [lrepeat $WU 0]
            for {set a 0} {$a <= $all} {incr a} { for {set b 0} {$b <= $all} {incr b} { lappend seq $a $b } }
            return $seq
        }
        toggle { set seq {}; for {set c 0} {$c < $WU + 8} {incr c} { lappend seq [expr {$c % 2 ? 0 : $all}] }; return $seq }
        held   { return [lrepeat [expr {$WU + 8}] $all] }
        random {
            expr {srand(1729)}
            set seq {}
            for {set c 0} {$c < $WU + 32} {incr c} { lappend seq [expr {int(rand() * ($all + 1))}] }
            return $seq
        }
    }
}

# ---- one bench deck -------------------------------------------------------------
# spec: dict with name, ins (data input nets, MSB first), lv (dict input
# net -> level V), outs {net vth ...} (the output's 50 % threshold),
# domino 0/1, f (function proc), netlist, includes, area
proc bench {corner spec pattern} {
    global T RAMP CL WORK WU
    lassign [sim::corner $corner] proc temp vdd
    set name [dict get $spec name]
    set ins [dict get $spec ins]; set nd [llength $ins]
    set domino [dict get $spec domino]
    set seq [sequence $pattern $nd]
    set n [llength $seq]
    set tend [expr {$n*$T}]
    set tw [expr {$WU*$T}]
    proc lvl {spec i b vdd} { return [expr {$b ? [dict get $spec lv $i] : 0}] }
    set pw [dict create]; set gate [dict create]
    foreach i $ins {
        set b [expr {([lindex $seq 0] >> ($nd-1-[lsearch $ins $i])) & 1}]
        dict set pw $i [list 0 [lvl $spec $i $b $vdd]]
        dict set gate $i [list 0 $b]
    }
    set clk [list 0 0]; set gclk [list 0 0]
    set ev {}; set samples {}
    set prevout [dict create]
    foreach {o th} [dict get $spec outs] { dict set prevout $o [expr {$domino ? 0 : [dict get [[dict get $spec f] [lindex $seq 0]] $o]}] }
    for {set k 0} {$k < $n} {incr k} {
        set v [lindex $seq $k]
        set ts [expr {$k*$T}]
        set tdat [expr {$domino ? $ts + 0.5 : $ts}]
        if {$k > 0} {
            foreach i $ins {
                set b [expr {($v >> ($nd-1-[lsearch $ins $i])) & 1}]
                set last [lindex [dict get $gate $i] end]
                if {$b != $last} {
                    dict lappend pw $i $tdat [lvl $spec $i $last $vdd] [expr {$tdat+$RAMP}] [lvl $spec $i $b $vdd]
                    # the driver's pull-up phase: from the start of the rise to the start of the fall
                    dict lappend gate $i [expr {$tdat - 0.0001}] $last $tdat $b
                }
            }
        }
        set exp [[dict get $spec f] $v]
        set counted [expr {$k >= $WU}]
        if {$domino} {
            if {$k > 0} {
                lappend clk $ts $vdd [expr {$ts+$RAMP}] 0
                lappend gclk [expr {$ts - 0.0001}] 1 $ts 0
            }
            lappend clk [expr {$ts+$T/2}] 0 [expr {$ts+$T/2+$RAMP}] $vdd
            lappend gclk [expr {$ts+$T/2 - 0.0001}] 0 [expr {$ts+$T/2}] 1
            foreach {o th} [dict get $spec outs] {
                if {[dict get $prevout $o] && $counted} { lappend ev [list [expr {$ts+$RAMP/2}] $o fall 1] }
                if {[dict get $exp $o] && $counted} { lappend ev [list [expr {$ts+$T/2+$RAMP/2}] $o rise 1] }
                if {$counted} {
                    lappend samples [list [expr {$ts+$T/2-0.2}] $o 0]
                    lappend samples [list [expr {$ts+$T-0.2}] $o [dict get $exp $o]]
                }
                dict set prevout $o [dict get $exp $o]
            }
        } else {
            foreach {o th} [dict get $spec outs] {
                set e [dict get $exp $o]
                if {$e != [dict get $prevout $o] && $counted} { lappend ev [list [expr {$ts+$RAMP/2}] $o [expr {$e ? "rise" : "fall"}] 1] }
                if {$counted} { lappend samples [list [expr {$ts+$T-0.2}] $o $e] }
                dict set prevout $o $e
            }
        }
    }
    if {$domino} {
        # the last precharge, so that every evaluated output also falls
        # (its delay counted, its energy not: the window ends at tend)
        lappend clk $tend $vdd [expr {$tend+$RAMP}] 0
        lappend gclk [expr {$tend - 0.0001}] 1 $tend 0
        foreach {o th} [dict get $spec outs] { if {[dict get $prevout $o]} { lappend ev [list [expr {$tend+$RAMP/2}] $o fall 0] } }
        set tstop [expr {$tend + $T/2}]
    } else { set tstop $tend }
    set dir $WORK/$corner; file mkdir $dir
    set f $dir/$name.$pattern.sp
    set fh [open $f w]
    puts $fh "* vs_hd bench $name $corner $pattern\n.include [sim::models $proc]"
    foreach inc [dict get $spec includes] { puts $fh ".include $inc" }
    puts $fh ".temp $temp\nVvpwr vpwr 0 $vdd\nVvref vref 0 $vdd\nVvdly vdly 0 $vdd"
    puts $fh [dict get $spec netlist]
    foreach {o th} [dict get $spec outs] { puts $fh "Cl_$o [string tolower $o] 0 ${CL}f" }
    foreach i $ins {
        puts $fh "V$i [string tolower $i] 0 [pwl_ns [dict get $pw $i]]"
        puts $fh "Vg$i g[string tolower $i] 0 [pwl_ns [dict get $gate $i]]"
    }
    if {$domino} { puts $fh "Vclk clk 0 [pwl_ns $clk]\nVgclk gclk 0 [pwl_ns $gclk]" }
    puts $fh ".tran 20p [format %.6g $tstop]n 0 100p\n.control\nrun"
    # energy over whole cycles WU .. n-1: [tw, tend]
    set from [format %.6g $tw]n; set to [format %.6g $tend]n
    puts $fh "meas tran q_vpwr INTEG i(vvpwr) FROM=$from TO=$to"
    puts $fh "meas tran q_vref INTEG i(vvref) FROM=$from TO=$to"
    puts $fh "meas tran q_vdly INTEG i(vvdly) FROM=$from TO=$to"
    # a driver's energy: VDD x the charge delivered in its pull-up phases
    if {$domino} { puts $fh "let up_clk = -i(vclk) * v(gclk)\nmeas tran q_clk INTEG up_clk FROM=$from TO=$to" }
    set j 0
    foreach i $ins {
        puts $fh "let up_d$j = -i(v$i) * v(g[string tolower $i])\nmeas tran q_d$j INTEG up_d$j FROM=$from TO=$to"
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
        lassign $e t o d inwin
        set th [dict get [dict get $spec outs] $o]
        puts $fh "meas tran d$j TRIG AT=[format %.6g $t]n TARG v([string tolower $o]) VAL=$th [string toupper $d]=1 TD=[format %.6g [expr {$t - $RAMP/2}]]n"
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    return [list $f $spec $samples $ev $vdd $pattern [expr {$n - $WU}]]
}

proc val {log n} {
    if {[regexp -nocase "\\m$n\\s*=\\s*(\\S+)" $log -> v] && [string is double -strict $v]} { return $v }
    return ""
}
proc results {job} {
    lassign $job f spec samples ev vdd pattern ncyc
    set log [slurp $f.log]
    set r [dict create]
    set q [val $log q_vpwr]
    if {$q eq ""} { sim::die "vs_hd: no energy measured in $f.log" 1 }
    set esup [expr {-$vdd*($q + [val $log q_vref])}]
    set edly [expr {-$vdd*[val $log q_vdly]}]
    set eclk [expr {[dict get $spec domino] ? $vdd*[val $log q_clk] : 0.0}]
    set edat 0.0
    for {set j 0} {$j < [llength [dict get $spec ins]]} {incr j} { set edat [expr {$edat + $vdd*[val $log q_d$j]}] }
    set bad 0; set j 0
    foreach s $samples {
        lassign $s t o e
        set v [val $log s$j]
        set th [dict get [dict get $spec outs] $o]
        if {$v eq "" || ($e ? $v < $th : $v > 0.1*$vdd)} { incr bad }
        incr j
    }
    set rise {}; set fall {}; set j 0; set ntr 0
    foreach e $ev {
        lassign $e t o d inwin
        incr ntr $inwin
        set v [val $log d$j]
        if {$v eq ""} { incr bad } else { lappend $d [expr {$v*1e9}] }
        incr j
    }
    return [dict create bad $bad ntr $ntr esup $esup eclk $eclk edat $edat etot [expr {$esup + $eclk + $edat}] \
        edly $edly ncyc $ncyc rise $rise fall $fall]
}

# ---- the benches ------------------------------------------------------------------
proc spec_kit {corner cell how} {
    lassign [sim::corner $corner] proc temp vdd
    set f [expr {$how eq "sch" ? [kit_sch $cell] : [kit_ext $cell]}]
    set sub [expr {$how eq "sch" ? $cell : "${cell}_ext"}]
    set text [slurp $f]
    set lv [dict create]
    if {[string match *and2* $cell]} {
        foreach i {A B} { dict set lv $i $vdd }
        set map {A a B b X x}; set ins {A B}; set outs [list X [expr {0.5*$vdd}]]; set fn f_and2
    } else {
        foreach i {A B CI} { dict set lv $i $vdd }
        set map {A a B b CIN ci COUT co SUM s}; set ins {A B CI}; set outs [list S [expr {0.5*$vdd}] CO [expr {0.5*$vdd}]]; set fn f_fa
    }
    set label [expr {$how eq "sch" ? "$cell (schematic)" : "$cell (extracted)"}]
    dict create name $cell.$how label $label ins $ins lv $lv outs $outs domino 0 f $fn includes [list $f] \
        netlist [inst X1 $sub $text $map] area [area $cell]
}
proc spec_and2 {corner cell} {
    set p [cellnet $cell]
    set L [levels $corner $cell]
    dict create name $cell label $cell ins {A B} lv [dict create A [dict get $L A] B [dict get $L B]] \
        outs [list X [expr {0.5*[dict get $L X]}]] domino 1 f f_and2 includes [list $p] \
        netlist [inst X1 $cell [slurp $p] {A a B b CLK clk X x}] area [area $cell]
}
proc spec_fa {corner fam} {
    set c ${fam}_fa_carry_1; set s ${fam}_fa_sum_1; set d ssd_clkdly_1
    set pc [cellnet $c]; set ps [cellnet $s]; set pd [cellnet $d]
    set Lc [levels $corner $c]; set Ls [levels $corner $s]
    set nl [inst X1 $c [slurp $pc] {A a B b CI ci CLK clk CO co CON con}]
    append nl "\n[inst X2 $s [slurp $ps] {A a B b CI ci CON con CLK clkd S s}]"
    set x3 [inst X3 $d [slurp $pd] {CLK clk CLKD clkd}]
    regsub -all {\mvpwr\M} $x3 vdly x3
    append nl "\n$x3"
    dict create name ${fam}_fa label "$c + $s (+ $d)" ins {A B CI} \
        lv [dict create A [dict get $Lc A] B [dict get $Lc B] CI [dict get $Lc CI]] \
        outs [list S [expr {0.5*[dict get $Ls S]}] CO [expr {0.5*[dict get $Lc CO]}]] domino 1 f f_fa \
        includes [list $pc $ps $pd] netlist $nl area [expr {[area $c] + [area $s]}] clkarea [area $d]
}

set have_fa [file exists $B/ext/ssd_clkdly_1.pex.spice]
set PATTERNS {pairs toggle held random}
set jobs {}
foreach k $CORNERS {
    set specs [list [spec_kit $k sky130_fd_sc_hd__and2_1 ext] [spec_kit $k sky130_fd_sc_hd__and2_1 sch]]
    foreach c {dom_and2_1 rjb_and2_1 ssd_and2_1 ssdv_and2_1} { lappend specs [spec_and2 $k $c] }
    if {$have_fa} {
        lappend specs [spec_kit $k sky130_fd_sc_hd__fa_1 ext] [spec_kit $k sky130_fd_sc_hd__fa_1 sch]
        foreach fam {dom rjb ssd ssdv} { lappend specs [spec_fa $k $fam] }
    }
    foreach s $specs { foreach pat $PATTERNS { lappend jobs [bench $k $s $pat] } }
}
set np 2; catch { set np [exec nproc] }; if {$np > 4} { set np 4 }
set list $WORK/decks.txt
set fh [open $list w]; foreach j $jobs { puts $fh [lindex $j 0] }; close $fh
foreach k $CORNERS { sim::spiceinit $WORK/$k }
exec xargs -P $np -n 1 env OMP_NUM_THREADS=1 $::env(NW_ROOT)/checks/ngspice.sh < $list

# ---- report ------------------------------------------------------------------------
proc mean {l} { if {![llength $l]} { return "-" }; set s 0; foreach x $l { set s [expr {$s+$x}] }; return [format %.3f [expr {$s/[llength $l]}]] }
proc worst {l} { if {![llength $l]} { return "-" }; return [format %.3f [tcl::mathfunc::max {*}$l]] }
proc fj {x} { return [format %.2f [expr {$x*1e15}]] }
set L "# Our domino cells against sky130_fd_sc_hd\n\n"
append L "Regenerated by `make` (char/vs_hd.tcl); do not edit.\n\n"
append L "**Netlists**: ours from their Magic extraction with parasitic capacitances; the\n"
append L "kit's cells both extracted from the kit's own layouts with the same Magic\n"
append L "extraction (checks/extract.tcl, ext2spice cthresh 0) and from the kit's\n"
append L "schematic netlists (no wiring). Areas: ours from our LEF, the kit's from the\n"
append L "kit's LEF.\n\n"
append L "**Bench** (the same for every cell at a corner): VDD = 1.80 V, V_REF = VDD (n = 0);\n"
append L "the clock a 50 ps (10-90 %) linear edge between 0 and 1.80 V; each data input\n"
append L "the same edge between 0 and the level the cell's Liberty states for that pin\n"
append L "(1.05 V for our reduced-swing inputs, 1.80 V otherwise); 5 fF on each compared\n"
append L "output; one vector per 10 ns cycle. A domino cell precharges in the first half\n"
append L "of each cycle (its data change 0.5 ns into it) and evaluates in the second; a\n"
append L "static cell gets its new vector at the start of the cycle. The domino adders are\n"
append L "a carry half and a sum half on the delayed clock of ssd_clkdly_1, whose own\n"
append L "supply is shown apart. Two warm-up cycles precede every pattern and are not\n"
append L "counted.\n\n"
append L "**Delay** (pattern \"pairs\": every vector entered from every other, 16 cycles for\n"
append L "AND2, 64 for the adder): from the 50 % point of the edge that starts the event\n"
append L "(a data input for a static cell, CLK for a domino cell) to the output's 50 %\n"
append L "point, 50 % of the level the Liberty states for the output (1.05 V reduced\n"
append L "swing, 1.80 V full swing). Mean and worst over every output edge.\n\n"
append L "**Energy** = every supply of the cell (VPWR, VPB, V_REF) + the clock driver + the\n"
append L "data drivers, each driver charged VDD x the charge it delivers while pulling its\n"
append L "pin up (from the start of its rising edge to the start of its falling edge),\n"
append L "the same rule for every cell. Per output transition in \"pairs\"; per operation\n"
append L "(per cycle) in three activity patterns: *toggle* (all inputs 1, 0, 1, ...: the\n"
append L "output toggles every cycle), *held* (all inputs 1: the output held at 1),\n"
append L "*random* (a random vector every cycle, fixed seed, 32 cycles). A domino cell\n"
append L "pays its clock and its precharge every cycle; a static cell only when an input\n"
append L "changes.\n\n"
if {!$have_fa} { append L "(ssd_clkdly_1 is not built: the adder comparison is left out.)\n\n" }
set R [dict create]
foreach j $jobs {
    lassign $j f spec samples ev vdd pat
    dict set R [file tail [file dirname $f]] [dict get $spec name] $pat [list $spec [results $j]]
}
foreach k $CORNERS {
    append L "## $k\n\n"
    append L "| cell | area (um2) | rise delay mean / worst (ns) | fall delay mean / worst (ns) | energy per output transition (fJ) | of which clock (fJ) | of which data drivers (fJ) | ssd_clkdly_1 per cycle (fJ) | all samples right |\n"
    append L "|---|---|---|---|---|---|---|---|---|\n"
    dict for {name byp} [dict get $R $k] {
        lassign [dict get $byp pairs] spec r
        set ntr [dict get $r ntr]
        set per [expr {$ntr ? [fj [expr {[dict get $r etot]/$ntr}]] : "-"}]
        set clk [expr {$ntr ? [fj [expr {[dict get $r eclk]/$ntr}]] : "-"}]
        set dat [expr {$ntr ? [fj [expr {[dict get $r edat]/$ntr}]] : "-"}]
        set dly [expr {[dict exists $spec clkarea] ? [fj [expr {[dict get $r edly]/[dict get $r ncyc]}]] : "-"}]
        set ar [format %.2f [dict get $spec area]]
        if {[dict exists $spec clkarea]} { append ar " (+ [format %.2f [dict get $spec clkarea]] clkdly)" }
        set ok 1
        foreach p $PATTERNS { if {[dict get [lindex [dict get $byp $p] 1] bad]} { set ok 0 } }
        append L "| [dict get $spec label] | $ar | [mean [dict get $r rise]] / [worst [dict get $r rise]] | [mean [dict get $r fall]] / [worst [dict get $r fall]] | $per | $clk | $dat | $dly | [expr {$ok ? "yes" : "NO"}] |\n"
    }
    append L "\nEnergy per operation (fJ per cycle; in brackets the clock's share; the adders without ssd_clkdly_1's own supply):\n\n"
    append L "| cell | toggle | held at 1 | random |\n|---|---|---|---|\n"
    dict for {name byp} [dict get $R $k] {
        set spec [lindex [dict get $byp toggle] 0]
        set row "| [dict get $spec label] |"
        foreach p {toggle held random} {
            set r [lindex [dict get $byp $p] 1]
            set n [dict get $r ncyc]
            append row " [fj [expr {[dict get $r etot]/$n}]] ([fj [expr {[dict get $r eclk]/$n}]]) |"
        }
        append L "$row\n"
    }
    append L "\n"
}
set fh [open $outmd.tmp w]; puts -nonewline $fh $L; close $fh
file rename -force $outmd.tmp $outmd
puts "wrote $outmd"
