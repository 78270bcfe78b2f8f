# The n sweep: V_REF = VDD - n diode drops, n = 0, 1, 2, on a chain
# of real extracted cells at 1.8 V, 9 corners (tt/ss/ff x 25C, -40C, 100C).
#
#   chain  (style = ssd, ssdv, rjb; cell = <style>_and2_1, build/ext/*.pex.spice)
#     S1: <cell> A, B = ideal full-swing PWL (0 / VDD, 50 ps edges), CLK = CLK0
#     S2: <cell> A = B = X1, CLK = CLK1          (X1 loaded by both inputs)
#     S3: <cell> A = B = X2, CLK = CLK2
#     R : ssd_rcv_1 A = X3, X -> 5 fF
#     CLK0 = ideal clock (50 ps edges, low = precharge first half of the cycle);
#     CLKk = ssd_clkdly_1(CLKk-1): build/ext/ssd_clkdly_1.pex.spice if it exists,
#     else its schematic build/sch/ssd_clkdly_1.spice, else ideal delays.
#   V_REF  one generator shared by the whole chain, on its own VDD source:
#     n = 0  V_REF = that source (= VDD);
#     n = 1  one diode-connected device + the MOS capacitor, both as in
#            build/sch/ssd_vref_n1.spice (read at run time);
#     n = 2  the same diode twice in series (body of both on VGND) + the capacitor.
#   supplies (each its own source, so each energy is separate): VPWR of the three
#     AND2 stages (VPWR and VPB), VPWR of the receiver, V_REF generator, the two
#     delayed-clock cells.  The ideal inputs and CLK0 are not counted.
#   vectors: vector 0 once (warm-up), then the order-2 de Bruijn sequence
#     0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 (AB, A = MSB): every vector entered
#     from every vector, 16 transitions in 17 measured cycles.
#   A case that fails at the 10 ns cycle is run again at 20 ns to tell
#   "too slow" from "does not work".
#
# usage: tclsh char/nsweep.tcl [-jobs N] [-only GLOB]      (GLOB on style.nN.corner)
#   writes decks and waveforms under build/nsweep/, the report to reports/n_sweep.md
#   (with -only: build/nsweep/n_sweep.md instead)
# needs: build/ext/{ssd,ssdv,rjb}_and2_1.pex.spice build/ext/ssd_rcv_1.pex.spice
#        build/sch/ssd_vref_n1.spice build/sch/ssd_clkdly_1.spice build/models/{tt,ss,ff}.spice

source [file join [file dirname [info script]] .. checks simlib.tcl]

set ROOT  [file normalize [expr {[info exists ::env(NW_ROOT)] ? $::env(NW_ROOT) : [file join [file dirname [info script]] ..]}]]
if {![info exists ::env(NW_BUILD)]} { set ::env(NW_BUILD) $ROOT/build }
set BUILD [file normalize $::env(NW_BUILD)]
set ::env(OMP_NUM_THREADS) 1
set ::env(OMP_WAIT_POLICY) PASSIVE

set JOBS ""; set ONLY *
foreach {k v} $argv {
    switch -- $k {
        -jobs { set JOBS $v }
        -only { set ONLY $v }
        default { sim::die "usage: tclsh char/nsweep.tcl \[-jobs N\] \[-only GLOB\]" 2 }
    }
}
if {$JOBS eq ""} {
    if {[catch {exec nproc} JOBS]} { set JOBS 2 }
    if {$JOBS > 8} { set JOBS 8 }
}

set STYLES  {ssd ssd_and2_1 ssdv ssdv_and2_1 rjb rjb_and2_1}
set NS      {0 1 2}
set CORNERS {tt_025C_1v80 ss_025C_1v80 ff_025C_1v80
             tt_n40C_1v80 ss_n40C_1v80 ff_n40C_1v80
             tt_100C_1v80 ss_100C_1v80 ff_100C_1v80}
set RCV     ssd_rcv_1
set EDGE    50e-12
set CLOAD   5e-15
set TMAX    [expr {[info exists ::env(NSWEEP_TMAX)] ? $::env(NSWEEP_TMAX) : "50p"}]
set SEQ     {0 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0}
set WORK    $BUILD/nsweep
set REPORT  [expr {$ONLY eq "*" ? "$ROOT/reports/n_sweep.md" : "$WORK/n_sweep.md"}]

# ---------------------------------------------------------------- inputs
foreach {s c} $STYLES { set PEX($c) $BUILD/ext/$c.pex.spice }
set PEX($RCV) $BUILD/ext/$RCV.pex.spice
foreach c [array names PEX] { if {![file exists $PEX($c)]} { sim::die "nsweep: missing $PEX($c) (make $PEX($c))" 2 } }
if {[file exists $BUILD/ext/ssd_clkdly_1.pex.spice]} {
    set CLKDLY [list pex $BUILD/ext/ssd_clkdly_1.pex.spice]
} elseif {[file exists $BUILD/sch/ssd_clkdly_1.spice]} {
    set CLKDLY [list sch $BUILD/sch/ssd_clkdly_1.spice]
} else {
    set CLKDLY [list ideal ""]
}
set VREFSCH $BUILD/sch/ssd_vref_n1.spice
if {![file exists $VREFSCH]} { sim::die "nsweep: missing $VREFSCH (make $VREFSCH)" 2 }

# the n = 1 generator's devices: the diode (drain = gate = VPWR, source V_REF)
# and everything else (the MOS capacitor), as {name d g s b model params}
proc vref_devices {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt
    set diode {}; set caps {}; set in 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+ssd_vref_n1\s} $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^X} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set d [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] [lindex $w 5] [lrange $w 6 end]]
        lassign $d name dd g s b model
        if {$dd eq "VPWR" && $g eq "VPWR" && $s eq "V_REF"} { lappend diode $d } else { lappend caps $d }
    }
    if {[llength $diode] != 1 || ![llength $caps]} { sim::die "nsweep: $file: expected one diode VPWR->V_REF and a capacitor" }
    return [list [lindex $diode 0] $caps]
}
lassign [vref_devices $VREFSCH] DIODE VCAPS

# instance of subckt `cell` from `file` named `name`, ports mapped by `map`
proc inst {file cell name map} {
    set line [sim::instance $file $cell]
    set ports [lrange $line 1 end-1]
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p]} { sim::die "nsweep: no net for port $p of $cell" }
        lappend nets [dict get $map $p]
    }
    return "X$name [join $nets] $cell"
}

# de Bruijn check (every ordered pair of vectors appears once after the warm-up)
set pairs {}
foreach a [lrange $SEQ 1 end-1] b [lrange $SEQ 2 end] { lappend pairs $a$b }
if {[llength [lsort -unique $pairs]] != 16} { sim::die "nsweep: vector sequence does not cover every transition" }

# ---------------------------------------------------------------- decks
proc deck {style cell n corner T} {
    global WORK PEX RCV CLKDLY DIODE VCAPS EDGE CLOAD SEQ
    lassign [sim::corner $corner] proc temp vdd
    set id $style.n$n.$corner.[expr {round($T*1e9)}]ns
    set dir $WORK/$id
    file mkdir $dir
    set f $dir/chain.sp
    set fh [open $f w]
    puts $fh "* n sweep: $style ($cell) chain, n = $n, $corner, cycle [expr {$T*1e9}] ns"
    puts $fh ".include [sim::models $proc]\n.include $PEX($cell)\n.include $PEX($RCV)"
    lassign $CLKDLY kind dfile
    if {$kind ne "ideal"} { puts $fh ".include $dfile" }
    puts $fh ".temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvrcv VPWRR 0 $vdd\nVvclk VPWRC 0 $vdd\nVvgen VPWRG 0 $vdd"
    # V_REF generator
    set top VPWRG
    if {$n == 0} {
        puts $fh "Vvref0 VPWRG V_REF 0"
    } else {
        lassign $DIODE name dd g s b model params
        set prev VPWRG
        for {set k 1} {$k <= $n} {incr k} {
            set nx [expr {$k == $n ? "V_REF" : "VM$k"}]
            puts $fh "XG$name$k $prev $prev $nx [string map {VGND 0 VNB 0 VPB VPWRG VPWR VPWRG} $b] $model [join $params]"
            set prev $nx
        }
        foreach d $VCAPS {
            lassign $d name dd g s b model params
            set m {VGND 0 VNB 0 VPB VPWRG VPWR VPWRG V_REF V_REF}
            puts $fh "XG$name [string map $m $dd] [string map $m $g] [string map $m $s] [string map $m $b] $model [join $params]"
        }
    }
    # stages
    set sup {VGND 0 VNB 0 VPWR VPWR VPB VPWR V_REF V_REF}
    puts $fh [inst $PEX($cell) $cell s1 [dict merge $sup {A A B B CLK CLK0 X X1}]]
    puts $fh [inst $PEX($cell) $cell s2 [dict merge $sup {A X1 B X1 CLK CLK1 X X2}]]
    puts $fh [inst $PEX($cell) $cell s3 [dict merge $sup {A X2 B X2 CLK CLK2 X X3}]]
    puts $fh [inst $PEX($RCV) $RCV r [dict merge $sup {VPWR VPWRR VPB VPWRR A X3 X XR}]]
    puts $fh "CXR XR 0 $CLOAD"
    if {$kind ne "ideal"} {
        set dm {VGND 0 VNB 0 VPWR VPWRC VPB VPWRC}
        puts $fh [inst $dfile ssd_clkdly_1 d1 [dict merge $dm {CLK CLK0 CLKD CLK1}]]
        puts $fh [inst $dfile ssd_clkdly_1 d2 [dict merge $dm {CLK CLK1 CLKD CLK2}]]
    }
    # stimulus
    set pa [list {0 0}]; set pb [list {0 0}]; set pc [list {0 0}]
    set k 0
    foreach v $SEQ {
        set t0 [expr {$k*$T}]
        lappend pa [list [expr {$t0+0.5e-9}] [expr {($v>>1)&1 ? $vdd : 0}]]
        lappend pb [list [expr {$t0+0.5e-9}] [expr {$v&1 ? $vdd : 0}]]
        lappend pc [list $t0 0] [list [expr {$t0+$T/2}] $vdd]
        incr k
    }
    set tstop [expr {$k*$T}]
    lappend pc [list $tstop 0]
    puts $fh [sim::pwl A A $pa $EDGE]
    puts $fh [sim::pwl B B $pb $EDGE]
    puts $fh [sim::pwl CLK0 CLK0 $pc $EDGE]
    if {$kind eq "ideal"} {
        # ideal delayed clocks: rise 0.6 ns, fall 0.1 ns after the previous one
        set p1 {}; set p2 {}
        foreach p $pc {
            lassign $p t v
            lappend p1 [list [expr {$t + ($v > 0 ? 0.6e-9 : 0.1e-9)}] $v]
            lappend p2 [list [expr {$t + ($v > 0 ? 1.2e-9 : 0.2e-9)}] $v]
        }
        puts $fh [sim::pwl CLK1 CLK1 $p1 $EDGE]
        puts $fh [sim::pwl CLK2 CLK2 $p2 $EDGE]
    }
    puts $fh ".options method=gear reltol=1e-4"
    puts $fh ".tran 10p [format %.4g $tstop] 0 $::TMAX"
    puts $fh ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun"
    puts $fh "wrdata wave.txt v(clk0) v(clk1) v(clk2) v(a) v(b) v(x1) v(x2) v(x3) v(xr) v(v_ref) i(vvpwr) i(vvrcv) i(vvclk) i(vvgen)"
    puts $fh ".endc\n.end"
    close $fh
    sim::spiceinit $dir
    return [list $id $f]
}

# ---------------------------------------------------------------- runner
set running 0
proc job_done {ch id} {
    global running STATUS
    read $ch
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set STATUS($id) [expr {[catch {close $ch}] ? "error" : "ok"}]
        incr running -1
    }
}
proc run_all {list} {
    global running JOBS STATUS
    foreach {id f} $list {
        while {$running >= $JOBS} { vwait running }
        set dir [file dirname $f]
        set ch [open "|sh -c {exec '$::env(NW_ROOT)/checks/ngspice.sh' '$dir/chain.sp' '$dir/chain.log'}" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list job_done $ch $id]
        incr running
    }
    while {$running > 0} { vwait running }
}

# ---------------------------------------------------------------- analysis
# columns of wave.txt
set COLS {t clk0 clk1 clk2 a b x1 x2 x3 xr vref ipwr ircv iclk igen}
proc load_wave {file} {
    global COLS
    set fh [open $file]; gets $fh; set txt [read $fh]; close $fh
    set d [dict create]
    foreach c $COLS { set L($c) {} }
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != [llength $COLS]} continue
        foreach c $COLS v $w { lappend L($c) $v }
    }
    foreach c $COLS { dict set d $c $L($c) }
    return $d
}
# value of column c at time t (linear interpolation; t ascending)
proc at {w c t} {
    set ts [dict get $w t]; set vs [dict get $w $c]
    set lo 0; set hi [expr {[llength $ts]-1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set v0 [lindex $vs $lo]; set v1 [lindex $vs $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1-$v0)*($t-$t0)/($t1-$t0)}]
}
# index of the first sample at or after t
proc idx {w t} {
    set ts [dict get $w t]
    set lo 0; set hi [expr {[llength $ts]-1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] < $t} { set lo $m } else { set hi $m }
    }
    return $hi
}
# first time in [t0, t1] where column c crosses `thr` rising; "" if none
proc cross_rise {w c thr t0 t1} {
    set ts [dict get $w t]; set vs [dict get $w $c]
    set i [idx $w $t0]; set n [llength $ts]
    set below 0
    for {} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t > $t1} break
        set v [lindex $vs $i]
        if {$v < $thr} { set below 1; continue }
        if {$below} {
            set pv [lindex $vs $i-1]; set pt [lindex $ts $i-1]
            return [expr {$pt + ($thr-$pv)*($t-$pt)/($v-$pv)}]
        }
    }
    return ""
}
# integral of column c over [t0, t1] (trapezoid); max |c| there
proc integ {w c t0 t1} {
    set ts [dict get $w t]; set vs [dict get $w $c]
    set i [idx $w $t0]; set n [llength $ts]
    set s 0.0
    for {} {$i < $n} {incr i} {
        set t [lindex $ts $i]; if {$t > $t1} break
        if {$i > 0} { set s [expr {$s + 0.5*([lindex $vs $i]+[lindex $vs $i-1])*($t-[lindex $ts $i-1])}] }
    }
    return $s
}
proc peak {w c t0 t1} {
    set ts [dict get $w t]; set vs [dict get $w $c]
    set i [idx $w $t0]; set n [llength $ts]; set m 0.0
    for {} {$i < $n} {incr i} {
        if {[lindex $ts $i] > $t1} break
        set v [expr {abs([lindex $vs $i])}]
        if {$v > $m} { set m $v }
    }
    return $m
}
proc mean {w c t0 t1} { expr {[integ $w $c $t0 $t1]/($t1-$t0)} }

# pass rules (stated in the report): at the end of each precharge (CLK0 low,
# 0.1 ns before CLK0 rises) every X and the receiver output are low; at the
# end of each evaluation (0.1 ns before CLK0 falls) each stage's X equals
# A.B of the first stage's vector: high >= VIH_RS, low <= 0.1 VDD; the
# receiver output high >= 0.9 VDD, low <= 0.1 VDD.
set VIH_RS 0.80
proc analyse {id T vdd} {
    global WORK SEQ VIH_RS
    set w [load_wave $WORK/$id/wave.txt]
    set r [dict create fails {} ]
    set hi [dict create x1 {} x2 {} x3 {} xr {}]
    set lo [dict create x1 {} x2 {} x3 {} xr {}]
    set dl [dict create x1 {} x2 {} x3 {} xr {}]
    set fails {}
    set k 0
    foreach v $SEQ {
        set t0 [expr {$k*$T}]
        incr k
        if {$k == 1} continue
        set e [expr {$v == 3}]
        set tp [expr {$t0 + $T/2 - 0.1e-9}]
        set te [expr {$t0 + $T - 0.1e-9}]
        foreach s {x1 x2 x3 xr} {
            set vp [at $w $s $tp]
            dict lappend lo $s $vp
            if {$vp > 0.1*$vdd} { lappend fails "$s=[format %.2f $vp] V in precharge (cycle [expr {$k-1}])" }
            set ve [at $w $s $te]
            if {$e} {
                dict lappend hi $s $ve
                set thr [expr {$s eq "xr" ? 0.9*$vdd : $VIH_RS}]
                if {$ve < $thr} { lappend fails "$s=[format %.2f $ve] V for 1 (cycle [expr {$k-1}], vector [vec $v])" }
                # delay CLK0 50 % -> X 50 % of its own end-of-evaluation level (receiver: 50 % VDD)
                set tc [cross_rise $w clk0 [expr {$vdd/2}] [expr {$t0+$T/2-0.2e-9}] $te]
                set tx [cross_rise $w $s [expr {$s eq "xr" ? $vdd/2 : $ve/2}] $tc $te]
                if {$tc ne "" && $tx ne "" && $ve > 0.1*$vdd} { dict lappend dl $s [expr {$tx-$tc}] }
            } else {
                dict lappend lo $s $ve
                if {$ve > 0.1*$vdd} { lappend fails "$s=[format %.2f $ve] V for 0 (cycle [expr {$k-1}], vector [vec $v])" }
            }
        }
    }
    set ta $T; set tb [expr {[llength $SEQ]*$T}]
    set nc [expr {[llength $SEQ]-1}]
    foreach {key c} {epwr ipwr ercv ircv eclk iclk egen igen} {
        dict set r $key [expr {-$vdd*[integ $w $c $ta $tb]/$nc}]
    }
    # receiver supply current, mean over the last 0.5 ns of a phase:
    #   rstat_lo  input low and settled: the precharge before the first 11
    #             vector (input low since the start, >= 60 ns)
    #   rtail_lo  input low, worst end of precharge (incl. the cycle right
    #             after an 11: the clamp's slow tail)
    #   rstat_hi  input high: end of an 11 evaluation, worst
    set slo ""; set tlo 0; set shi 0
    set k 0
    foreach v $SEQ {
        set t0 [expr {$k*$T}]; incr k
        if {$k == 1} continue
        set i1 [expr {-[mean $w ircv [expr {$t0+$T/2-0.6e-9}] [expr {$t0+$T/2-0.1e-9}]]}]
        if {$i1 > $tlo} { set tlo $i1 }
        if {$v == 3} {
            if {$slo eq ""} { set slo $i1 }
            set i2 [expr {-[mean $w ircv [expr {$t0+$T-0.6e-9}] [expr {$t0+$T-0.1e-9}]]}]
            if {$i2 > $shi} { set shi $i2 }
        }
    }
    dict set r rstat_lo $slo
    dict set r rtail_lo $tlo
    dict set r rstat_hi $shi
    # receiver charge per 11 event (its evaluation half and the following
    # precharge half: input rise and fall) and per idle cycle (input low the
    # whole cycle: a 0 vector after a 0 vector)
    set q11 {}; set qid {}
    set k 0; set pv 0
    foreach v $SEQ {
        set t0 [expr {$k*$T}]; incr k
        if {$k > 1 && $v == 3} { lappend q11 [expr {-[integ $w ircv [expr {$t0+$T/2}] [expr {$t0+1.5*$T}]]}] }
        if {$k > 1 && $v != 3 && $pv != 3} { lappend qid [expr {-[integ $w ircv $t0 [expr {$t0+$T}]]}] }
        set pv $v
    }
    dict set r rq11 [expr {[llength $q11] ? [tcl::mathop::+ {*}$q11]/[llength $q11] : 0}]
    dict set r rqid [expr {[llength $qid] ? [tcl::mathop::+ {*}$qid]/[llength $qid] : 0}]
    dict set r rpeak [peak $w ircv $ta $tb]
    dict set r rq [expr {-[integ $w ircv $ta $tb]/$nc}]
    dict set r vref_min [lindex [lsort -real [lrange [dict get $w vref] [idx $w $ta] end]] 0]
    dict set r vref_max [lindex [lsort -real [lrange [dict get $w vref] [idx $w $ta] end]] end]
    dict set r fails $fails
    dict set r hi $hi; dict set r lo $lo; dict set r dl $dl
    return $r
}
proc vec {v} { return [expr {($v>>1)&1}][expr {$v&1}] }
proc lmin {l} { if {![llength $l]} { return "" }; lindex [lsort -real $l] 0 }
proc lmax {l} { if {![llength $l]} { return "" }; lindex [lsort -real $l] end }

# ---------------------------------------------------------------- run
set t_start [clock seconds]
file mkdir $WORK
set cases {}
foreach {style cell} $STYLES { foreach n $NS { foreach c $CORNERS {
    if {[string match $ONLY $style.n$n.$c]} { lappend cases [list $style $cell $n $c] }
} } }
if {![llength $cases]} { sim::die "nsweep: no case matches '$ONLY'" 2 }

proc run_cycle {cases T} {
    global RES STATUS
    set jobs {}
    foreach cs $cases {
        lassign $cs style cell n c
        lassign [deck $style $cell $n $c $T] id f
        file delete -force [file dirname $f]/wave.txt
        lappend jobs $id $f
        set ID($cs) $id
    }
    run_all $jobs
    foreach cs $cases {
        lassign $cs style cell n c
        set id $ID($cs)
        lassign [sim::corner $c] proc temp vdd
        if {$STATUS($id) ne "ok" || ![file exists $::WORK/$id/wave.txt]} {
            set RES($cs,$T) [dict create error "ngspice failed (see build/nsweep/$id/chain.log)"]
        } else {
            set RES($cs,$T) [analyse $id $T $vdd]
        }
    }
}
set T1 10e-9; set T2 20e-9
puts "nsweep: [llength $cases] cases at 10 ns, $JOBS at once, delayed clock: [lindex $CLKDLY 0]"
run_cycle $cases $T1
set retry {}
foreach cs $cases {
    set r $RES($cs,$T1)
    if {[dict exists $r error] || [llength [dict get $r fails]]} { lappend retry $cs }
}
if {[llength $retry]} {
    puts "nsweep: [llength $retry] failing cases again at 20 ns"
    run_cycle $retry $T2
}

# receiver static current, DC: the receiver alone (extracted), V_REF at the
# chain's mean level, its input swept 0 -> the lowest X3 high level of the
# chain (10 ns run) in two points, so the latch state is the one a rising
# input leaves; output loaded by nothing (DC).
proc rcv_dc {cs} {
    global RES T1 WORK PEX RCV
    lassign $cs style cell n c
    lassign [sim::corner $c] proc temp vdd
    set r $RES($cs,$T1)
    if {[dict exists $r error]} { return "" }
    # lowest X3 high level among the 11 cycles where X3 did rise (> 0.1 VDD)
    set vin [lmin [lmap v [dict get $r hi x3] { if {$v > 0.1*$vdd} { set v } else continue }]]
    if {$vin eq ""} { return "" }
    set vref [expr {0.5*([dict get $r vref_min]+[dict get $r vref_max])}]
    set dir $WORK/$style.n$n.$c.rcvdc
    file mkdir $dir
    set fh [open $dir/chain.sp w]
    puts $fh "* receiver static current: $style n=$n $c, V_REF [format %.3f $vref], A 0 -> [format %.3f $vin]"
    puts $fh ".include [sim::models $proc]\n.include $PEX($RCV)\n.temp $temp"
    puts $fh "Vvrcv VPWRR 0 $vdd\nVvref V_REF 0 [format %.4f $vref]\nVin A 0 0"
    puts $fh [inst $PEX($RCV) $RCV r {VGND 0 VNB 0 VPWR VPWRR VPB VPWRR V_REF V_REF A A X XR}]
    puts $fh ".control\ndc Vin 0 [format %.4f $vin] [format %.4f $vin]\nprint i(vvrcv) v(xr)\n.endc\n.end"
    close $fh
    sim::spiceinit $dir
    return [list $dir/chain.sp $vin]
}
set jobs {}
foreach cs $cases {
    set d [rcv_dc $cs]
    if {$d eq ""} continue
    set DCIN($cs) [lindex $d 1]
    lappend jobs $cs [lindex $d 0]
}
run_all $jobs
foreach {cs f} $jobs {
    set log [file dirname $f]/chain.log
    set fh [open $log]; set txt [read $fh]; close $fh
    set ii [regexp -all -inline -line {^\s*\d+\s+\S+\s+(\S+)\s+(\S+)\s*$} $txt]
    if {[llength $ii] >= 6} {
        set RES($cs,dc) [list [expr {-[lindex $ii 1]}] [expr {-[lindex $ii 4]}] [lindex $ii 5] $DCIN($cs)]
    }
}
set elapsed [expr {[clock seconds]-$t_start}]


# ---------------------------------------------------------------- conclusion
# everything below is computed from RES; the rule for "supported": the
# proposed style (ssd and ssdv) passes at 10 ns at the sign-off corners
# tt_025C_1v80 and ss_100C_1v80 (the corners of make test).
proc ok10 {cs} { expr {[verdict $cs] eq "PASS"} }
proc conclusion {} {
    global STYLES NS CORNERS RES T1 T2
    set L {}
    set signoff {tt_025C_1v80 ss_100C_1v80}
    set counts {}
    lappend L "Pass counts out of the [llength $CORNERS] corners (10 ns cycle; in brackets: also passing at 20 ns):"
    lappend L ""
    lappend L "| style | n = 0 | n = 1 | n = 2 |"
    lappend L "|---|---|---|---|"
    foreach {style cell} $STYLES {
        set row "| $style |"
        foreach n $NS {
            set p10 0; set p20 0; set tot 0; set fl {}
            foreach c $CORNERS {
                set cs [list $style $cell $n $c]
                if {![info exists RES($cs,$T1)]} continue
                incr tot
                set v [verdict $cs]
                if {$v eq "PASS"} { incr p10 } elseif {[string match "*PASS 20*" $v]} { incr p20 } else { lappend fl $c }
            }
            dict set counts $style $n [list $p10 $p20 $tot $fl]
            append row " $p10 (+$p20) of $tot |"
        }
        lappend L $row
    }
    lappend L ""
    set sup {}
    foreach n $NS {
        set good 1
        foreach {style cell} {ssd ssd_and2_1 ssdv ssdv_and2_1} {
            foreach c $signoff {
                set cs [list $style $cell $n $c]
                if {![info exists RES($cs,$T1)] || ![ok10 $cs]} { set good 0 }
            }
        }
        if {$good} { lappend sup $n }
    }
    set supn [expr {[llength $sup] ? [join $sup ", "] : "none"}]
    lappend L "**Supported: n = $supn.** Rule: the proposed style (ssd_and2_1 and ssdv_and2_1 chains) evaluates every"
    lappend L "vector right at every stage at a 10 ns cycle at both sign-off corners (tt_025C_1v80, ss_100C_1v80)."
    lappend L ""
    # figures per n at tt_025C (or the first corner run)
    foreach n $NS {
        set parts {}
        foreach {style cell} $STYLES {
            set cs [list $style $cell $n tt_025C_1v80]
            if {![info exists RES($cs,$T1)]} continue
            set r $RES($cs,$T1)
            if {[dict exists $r error]} continue
            set h [dict get $r hi]
            lappend parts "$style: V_REF [f3 [dict get $r vref_min]]..[f3 [dict get $r vref_max]] V, X1 [f3 [lmin [dict get $h x1]]], X2 [f3 [lmin [dict get $h x2]]], X3 [f3 [lmin [dict get $h x3]]] V, receiver out [f3 [lmin [dict get $h xr]]] V, [verdict $cs]"
        }
        # corners where the ssd chain passes
        set pc {}
        foreach c $CORNERS {
            set cs [list ssd ssd_and2_1 $n $c]
            if {[info exists RES($cs,$T1)]} {
                set v [verdict $cs]
                if {$v ne "FAIL"} { lappend pc "$c[expr {$v eq "PASS" ? "" : " (20 ns only)"}]" }
            }
        }
        # X1 high range over all corners (ssd)
        set x1 {}
        foreach c $CORNERS {
            set cs [list ssd ssd_and2_1 $n $c]
            if {[info exists RES($cs,$T1)] && ![dict exists $RES($cs,$T1) error]} { lappend x1 [lmin [dict get $RES($cs,$T1) hi x1]] }
        }
        lappend L "* **n = $n** at tt_025C_1v80, 1.80 V, 10 ns, lowest end-of-evaluation high level: [join $parts {; }]."
        lappend L "  The ssd chain passes at: [expr {[llength $pc] ? [join $pc {, }] : "no corner"}]. Lowest X1 high level of the ssd chain (S1 driven by full-swing inputs): [f3 [lmin $x1]]..[f3 [lmax $x1]] V over the corners."
    }
    lappend L ""
    # ranges over every style and corner, per n
    foreach n $NS {
        set vr {}; set xh {}
        foreach {style cell} $STYLES { foreach c $CORNERS {
            set cs [list $style $cell $n $c]
            if {![info exists RES($cs,$T1)] || [dict exists $RES($cs,$T1) error]} continue
            set r $RES($cs,$T1)
            lappend vr [dict get $r vref_min] [dict get $r vref_max]
            lappend xh [lmax [dict get $r hi x1]]
        } }
        set VR($n) "[f3 [lmin $vr]]..[f3 [lmax $vr]] V"
        set XH($n) "[f3 [lmin $xh]]..[f3 [lmax $xh]] V"
    }
    lappend L "Why: each stage's high level is about V_REF - Vthn of its clamp (with body effect), so every diode in the"
    lappend L "generator takes one more threshold off the signal. Over all styles and corners (10 ns), V_REF and the"
    lappend L "highest X1 level (S1, full-swing inputs) were:"
    lappend L ""
    lappend L "| n | V_REF (no bleed: held by the chain's leakage) | X1 high |"
    lappend L "|---|---|---|"
    foreach n $NS { lappend L "| $n | $VR($n) | $XH($n) |" }
    lappend L ""
    lappend L "A stage input must reach about $::VIH_RS V for the AND2 pull-down to win against its keeper, and the"
    lappend L "receiver needs 0.85-1.00 V (reports/sizing.md, schematic level). Below that the next stage evaluates late"
    lappend L "or not at all and the receiver sits half-switched, which is where the uA-level receiver currents in the"
    lappend L "tables come from (against nA when it works)."
    lappend L ""
    set eg {}
    foreach {style cell} $STYLES { foreach n $NS { foreach c $CORNERS {
        set cs [list $style $cell $n $c]
        if {[info exists RES($cs,$T1)] && ![dict exists $RES($cs,$T1) error]} { lappend eg [dict get $RES($cs,$T1) egen] }
    } } }
    lappend L "The generator itself only charges clamp gates: its energy is [format %.2f [expr {[lmin $eg]*1e15}]]..[format %.2f [expr {[lmax $eg]*1e15}]] fJ/cycle over every case,"
    lappend L "so a lower V_REF saves energy only through the lower swing of X, and the table shows the chain stops"
    set e {}
    foreach {style cell} $STYLES {
        set cs [list $style $cell 0 tt_025C_1v80]
        if {[info exists RES($cs,$T1)] && ![dict exists $RES($cs,$T1) error]} { lappend e "$style [fj [dict get $RES($cs,$T1) epwr]] fJ" }
    }
    lappend L "evaluating before that saving is had. n = 0, tt_025C_1v80, 10 ns, three AND2 stages from VPWR (4 of 17"
    lappend L "cycles evaluating): [join $e {, }]."
    lappend L ""
    # receiver, passing n = 0 cases at 10 ns
    set d0 {}; set d1 {}; set q11 {}; set slow {}
    foreach {style cell} $STYLES { foreach c $CORNERS {
        set cs [list $style $cell 0 $c]
        if {![info exists RES($cs,$T1)] || ![ok10 $cs]} continue
        set r $RES($cs,$T1)
        lappend q11 [dict get $r rq11]
        if {[info exists RES($cs,dc)]} { lappend d0 [lindex $RES($cs,dc) 0]; lappend d1 [lindex $RES($cs,dc) 1] }
        if {[dict get $r rstat_hi] > 1e-6} { lappend slow "$style $c [format %.1f [expr {[dict get $r rstat_hi]*1e6}]] uA" }
    } }
    if {[llength $q11]} {
        lappend L "Receiver (ssd_rcv_1) in the passing n = 0 cases at 10 ns: static current (DC) [format %.2f [expr {[lmin $d0]*1e9}]]..[format %.2f [expr {[lmax $d0]*1e9}]] nA with its input"
        lappend L "at 0 V and [format %.2f [expr {[lmin $d1]*1e9}]]..[format %.2f [expr {[lmax $d1]*1e9}]] nA at the chain's X3 high level[expr {[lmax $d1] < 10e-9 ? ": no static short-circuit current once" : " (above 10 nA: a static short-circuit current)."}]"
        lappend L "[expr {[lmax $d1] < 10e-9 ? "switched. " : ""}]The charge per 11 event is [format %.1f [expr {[lmin $q11]*1e15}]]..[format %.1f [expr {[lmax $q11]*1e15}]] fC, of which the 5 fF load takes 9 fC: the rest is internal"
        lappend L "nodes and the crowbar current while the slow reduced-swing X3 ramps through the latch threshold."
        if {[llength $slow]} {
            lappend L "Still switching at the end of the evaluation (current > 1 uA 0.1-0.6 ns before CLK0 falls; passing but"
            lappend L "with little timing margin): [join $slow {, }]."
        }
        lappend L ""
    }
    set cs [list ssd ssd_and2_1 0 tt_025C_1v80]
    if {[info exists RES($cs,$T1)] && ![dict exists $RES($cs,$T1) error]} {
        set r $RES($cs,$T1)
        lappend L "Clock cost: the two `ssd_clkdly_1` cells ([dict get {pex extracted sch schematic ideal ideal} [lindex $::CLKDLY 0]] netlist) draw [fj [dict get $r eclk]] fJ/cycle at tt_025C_1v80 (n = 0, 10 ns),"
        lappend L "against [fj [dict get $r epwr]] fJ for the three ssd_and2_1 stages and [fj [dict get $r ercv]] fJ for the receiver."
        lappend L ""
    }
    lappend L "Where n = 0 itself does not pass at 10 ns (first failing sample at 10 ns, then the 20 ns result):"
    lappend L ""
    foreach {style cell} $STYLES { foreach c $CORNERS {
        set cs [list $style $cell 0 $c]
        if {![info exists RES($cs,$T1)] || [ok10 $cs]} continue
        set r2 [expr {[info exists RES($cs,$T2)] ? [firstfail $RES($cs,$T2)] : ""}]
        lappend L "* $style $c: [firstfail $RES($cs,$T1)]; 20 ns: [expr {$r2 eq "" ? "PASS" : $r2}]."
    } }
    lappend L ""
    lappend L "A failure with X still high at the end of precharge means the precharge did not complete; a 1 that is"
    lappend L "too low on X3 or the receiver output with every stage right before it means the chain (three stages and two"
    lappend L "delayed clocks) does not fit in the 5 ns evaluation half-cycle."
    return $L
}

# ---------------------------------------------------------------- report
proc f3 {v} { if {$v eq ""} { return "--" }; format %.3f $v }
proc ps {v} { if {$v eq ""} { return "--" }; format %.0f [expr {$v*1e12}] }
proc fj {v} { format %.1f [expr {$v*1e15}] }
proc verdict {cs} {
    global RES T1 T2
    set r $RES($cs,$T1)
    if {![dict exists $r error] && ![llength [dict get $r fails]]} { return "PASS" }
    if {[info exists RES($cs,$T2)]} {
        set r2 $RES($cs,$T2)
        if {![dict exists $r2 error] && ![llength [dict get $r2 fails]]} { return "FAIL 10 ns, PASS 20 ns" }
    }
    return "FAIL"
}
# receiver DC static current (10 ns rows only): which = 0 (input 0 V) or 1
proc dcs {cs T which} {
    global RES T1
    if {$T != $T1 || ![info exists RES($cs,dc)]} { return "--" }
    lassign $RES($cs,dc) i0 i1 vout vin
    if {!$which} { return [format "%.2f nA" [expr {$i0*1e9}]] }
    return [format "%.1f nA at %.3f V (out %.2f V)" [expr {$i1*1e9}] $vin $vout]
}
proc firstfail {r} {
    if {[dict exists $r error]} { return [dict get $r error] }
    set f [dict get $r fails]
    if {![llength $f]} { return "" }
    return "[lindex $f 0][expr {[llength $f] > 1 ? " (+[expr {[llength $f]-1}] more)" : ""}]"
}

set o {}
lappend o "# The n sweep: V_REF = VDD - n Vthn, n = 0, 1, 2, on a chain of extracted cells"
lappend o ""
lappend o "Generated by `tclsh char/nsweep.tcl` ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]); decks, logs and waveforms in"
lappend o "`build/nsweep/<style>.n<n>.<corner>.<cycle>/`. Do not edit by hand."
lappend o ""
lappend o "## Bench"
lappend o ""
lappend o "* **Chain** (every cell from its Magic extraction with parasitics, `build/ext/<cell>.pex.spice`):"
lappend o "  S1 -> S2 -> S3 -> R. S1..S3 are the style's AND2 (`ssd_and2_1`, `ssdv_and2_1`, `rjb_and2_1`);"
lappend o "  R is `ssd_rcv_1` (reduced-swing to full-swing receiver) for all three styles."
lappend o "  S1 takes ideal full-swing inputs A, B (0 / 1.8 V PWL, 50 ps edges). S2 and S3 take the previous"
lappend o "  stage's X on **both** A and B, so each X is loaded by both inputs of the next AND2 (X3 by the receiver);"
lappend o "  the receiver output carries 5 fF. S2 and S3 therefore see only the vectors 00 and 11."
lappend o "* **Clocks**: CLK0 (S1) is ideal, 50 ps edges, 10 ns cycle, low (precharge) in the first half."
switch [lindex $CLKDLY 0] {
    pex   { lappend o "  CLK1 (S2) and CLK2 (S3) come from two `ssd_clkdly_1` cells in series, **extracted** netlist (`build/ext/ssd_clkdly_1.pex.spice`)." }
    sch   { lappend o "  CLK1 (S2) and CLK2 (S3) come from two `ssd_clkdly_1` cells in series, **schematic** netlist" \
                      "  (`build/sch/ssd_clkdly_1.spice`; no extracted cell existed when this report was generated)." }
    ideal { lappend o "  CLK1 and CLK2 are **ideal** delayed clocks (rise +0.6 ns, fall +0.1 ns per stage): `ssd_clkdly_1` did not exist." }
}
lappend o "* **V_REF**: one generator for the whole chain, on its own 1.8 V source (equivalent to a 0 V ammeter in"
lappend o "  series with the generator), so its charge is measured apart from VPWR."
lappend o "  n = 0: V_REF is that 1.8 V source. n = 1: one diode-connected device and the MOS capacitor of"
lappend o "  `schematics/ssd_vref_n1.spice` as it stands (diode: `[lindex $DIODE 5] [join [lindex $DIODE 6]]`;"
lappend o "  capacitor: [llength $VCAPS] x `[lindex $VCAPS 0 5] [join [lindex $VCAPS 0 6]]`, gate on V_REF). n = 2: the same diode twice in"
lappend o "  series (both bodies on VGND) and the same capacitor. No bleed: V_REF rests where the diodes' current meets"
lappend o "  the gate and junction leakage of the chain, and moves with the clamps' gate coupling (min/max below)."
lappend o "* **Vectors**: vector 00 once (warm-up, not measured), then AB = 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00:"
lappend o "  every vector entered from every vector (16 transitions, 17 measured cycles). A and B change 0.5 ns into precharge."
lappend o "* **Corners**: the kit's process corners tt, ss, ff (transistor models from the combined library subset"
lappend o "  `build/models/<p>.spice`) at 25 C, -40 C and 100 C (the hot end as the kit's corner names have it, e.g."
lappend o "  `ss_100C_1v80`, and as make test signs off; the kit's Liberty corners stop at 100 C), VDD = 1.80 V for all."
lappend o "  Input slew: 50 ps edges (ideal)."
lappend o "* **Pass** (every measured cycle, every stage): at the end of precharge (0.1 ns before CLK0 rises) X1, X2, X3"
lappend o "  and the receiver output are <= 0.1 VDD (0.18 V); at the end of evaluation (0.1 ns before CLK0 falls) each"
lappend o "  X equals A.B of S1's vector: a 1 is X >= [format %.2f $VIH_RS] V (the lowest input high at which the AND2 pull-down evaluated"
lappend o "  in reports/sizing.md; the next stage in the chain checks it too), a 0 is <= 0.18 V; the receiver output is"
lappend o "  >= 0.9 VDD / <= 0.1 VDD. A case that fails at 10 ns is run again at a 20 ns cycle."
lappend o "* **Swing**: X at the end of evaluation (for vector 11: lowest .. highest over the 4 such cycles)."
lappend o "* **Delay**: CLK0 at 50 % VDD to X crossing 50 % of its own end-of-evaluation level (receiver: 50 % VDD),"
lappend o "  worst of the four 11 cycles. Each stage's delay includes the delayed-clock cells before it."
lappend o "* **Energy per cycle**: VDD x charge drawn from each source over the 17 measured cycles / 17. VPWR = the three AND2"
lappend o "  stages (VPWR and VPB); R = the receiver; CLKD = the two `ssd_clkdly_1`; V_REF = the generator. The"
lappend o "  ideal input and CLK0 sources are not counted. Vector mix: 4 of 17 cycles evaluate (11)."
lappend o "* **Receiver current** (its own VPWR source), mean over the last 0.5 ns of a phase: *in low, settled* = input"
lappend o "  low since the start (>= 60 ns; the precharge before the first 11); *in low, worst* = worst end of precharge,"
lappend o "  which is the one right after an 11 (AB still creeping up through the subthreshold clamp, 4.5 ns after A fell);"
lappend o "  *in high* = end of an 11 evaluation (input high >= 1.5 ns by then when the chain works), worst; peak = largest |I|;"
lappend o "  Q = charge per cycle over the 17 cycles, switching included; Q per 11 = charge from the start of an 11"
lappend o "  evaluation to the end of the next precharge (input rise and fall; of this, the 5 fF load takes 5 fF x 1.8 V = 9 fC);"
lappend o "  Q idle = charge in a cycle whose input stays low throughout (a 0 vector after a 0 vector)."
lappend o "  *R I in high* is taken at the end of the 5 ns evaluation: where the receiver is still switching there it is"
lappend o "  a crowbar current, not a static one. **R DC** is the static current of the receiver alone (DC, extracted),"
lappend o "  V_REF at the chain's mean level, its input swept from 0 V to the chain's lowest X3 high level among the 11 cycles where X3 rose above 0.18 V (so the"
lappend o "  latch is in the state a rising input leaves); *out* is the receiver output there (1.80 V = switched)."
lappend o ""

# verdict summary
lappend o "## Verdict (pass / fail per style, n and corner; 10 ns cycle unless stated)"
lappend o ""
set hdr "| style | n |"; set sep "|---|---|"
foreach c $CORNERS { append hdr " $c |"; append sep "---|" }
lappend o $hdr $sep
foreach {style cell} $STYLES { foreach n $NS {
    set row "| $style | $n |"; set any 0
    foreach c $CORNERS {
        set cs [list $style $cell $n $c]
        if {![info exists RES($cs,$T1)]} { append row " -- |"; continue }
        set any 1
        append row " [verdict $cs] |"
    }
    if {$any} { lappend o $row }
} }
lappend o ""

# per-case details
foreach {style cell} $STYLES {
    lappend o "## $style: $cell x3 -> ssd_rcv_1"
    lappend o ""
    lappend o "VDD 1.80 V; input slew 50 ps; load: next stage (X3: receiver; receiver: 5 fF). Levels in V, delays in ps, energies in fJ/cycle, currents in nA (static) / uA (peak), charge in fC/cycle."
    lappend o ""
    lappend o "| n | corner | T (C) | cycle | result | V_REF min..max | X1 high | X2 high | X3 high | X low max | R out high | CLK0->X1 | CLK0->X2 | CLK0->X3 | CLK0->R | E VPWR | E V_REF | E R | E CLKD | R I in low, settled | R I in low, worst | R I end of 11 eval | R peak | R Q | R Q per 11 | R Q idle | R DC, in 0 V | R DC, in = X3 high | first failure |"
    lappend o "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach n $NS { foreach c $CORNERS {
        set cs [list $style $cell $n $c]
        foreach T [list $T1 $T2] {
            if {![info exists RES($cs,$T)]} continue
            lassign [sim::corner $c] proc temp vdd
            set r $RES($cs,$T)
            set tag "[expr {round($T*1e9)}] ns"
            if {[dict exists $r error]} {
                lappend o "| $n | $c | $temp | $tag | ERROR | | | | | | | | | | | | | | | | | | | | | | | | [dict get $r error] |"
                continue
            }
            set ok [expr {![llength [dict get $r fails]]}]
            set hi [dict get $r hi]; set lo [dict get $r lo]; set dl [dict get $r dl]
            set hs {}
            foreach s {x1 x2 x3} { lappend hs "[f3 [lmin [dict get $hi $s]]]..[f3 [lmax [dict get $hi $s]]]" }
            set lmx [lmax [concat [dict get $lo x1] [dict get $lo x2] [dict get $lo x3]]]
            set ds {}
            foreach s {x1 x2 x3 xr} {
                set d [dict get $dl $s]
                lappend ds [expr {[llength $d] == 4 ? [ps [lmax $d]] : ([llength $d] ? "[ps [lmax $d]] ([llength $d]/4)" : "--")}]
            }
            lappend o "| $n | $c | $temp | $tag | [expr {$ok ? "PASS" : "FAIL"}] | [f3 [dict get $r vref_min]]..[f3 [dict get $r vref_max]] | [join $hs { | }] | [f3 $lmx] | [f3 [lmin [dict get $hi xr]]] | [join $ds { | }] | [fj [dict get $r epwr]] | [format %.2f [expr {[dict get $r egen]*1e15}]] | [fj [dict get $r ercv]] | [fj [dict get $r eclk]] | [format %.2f [expr {[dict get $r rstat_lo]*1e9}]] | [format %.1f [expr {[dict get $r rtail_lo]*1e9}]] | [format %.1f [expr {[dict get $r rstat_hi]*1e9}]] | [format %.1f [expr {[dict get $r rpeak]*1e6}]] | [format %.2f [expr {[dict get $r rq]*1e15}]] | [format %.1f [expr {[dict get $r rq11]*1e15}]] | [format %.3f [expr {[dict get $r rqid]*1e15}]] | [dcs $cs $T 0] | [dcs $cs $T 1] | [firstfail $r] |"
        }
    } }
    lappend o ""
}
set fh [open $WORK/summary.tcl w]
foreach k [lsort [array names RES]] { puts $fh [list set RES($k) $RES($k)] }
close $fh
lappend o "## Conclusion"
lappend o ""
foreach line [conclusion] { lappend o $line }
lappend o ""
lappend o "Run time: $elapsed s with $JOBS ngspice runs at once ([llength $cases] cases at 10 ns, [llength $retry] again at 20 ns)."
# n = 1 with the library's own generator at every corner (char/n1.tcl,
# written first by the Makefile rule into the build tree)
if {[file exists $WORK/n1.md]} {
    lappend o ""
    set fh [open $WORK/n1.md]; lappend o [string trimright [read $fh]]; close $fh
}
set fh [open $REPORT.tmp w]; puts $fh [join $o \n]; close $fh
file rename -force $REPORT.tmp $REPORT
puts "nsweep: wrote $REPORT in $elapsed s"
