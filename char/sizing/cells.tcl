# Schematic-level verification of the cells beyond the AND2 study (reports/sizing.md,
# its later sections): full adder halves (ssd/dom/rjb), the delayed clock, the
# receivers, the V_REF generators, the lead's ssd_and3_1/or2_1/and2_2 and the
# nfet_01v8_lvt pull-down option.
#   usage: tclsh char/sizing/cells.tcl STEP...
#   STEP: vec vmin skew chain clkdly rcv vref vrefcap vreftran lvt  (each
#         writes build/sizing/cells/<step>.md and prints it)
# Needs build/sizing/rec/state.tcl (tclsh char/sizing/sizing.tcl rec vref clamp)
# for the n=1 V_REF levels, and build/models (make models).
set I3STEPS $argv
set ::env(OMP_NUM_THREADS) 1
set ::env(OMP_WAIT_POLICY) PASSIVE
set argv {rec}
source [file join [file dirname [info script]] sizing.tcl]
set OUT $BUILD/cells
file mkdir $OUT
proc report {name txt} { global OUT; set fh [open $OUT/$name.md w]; puts $fh $txt; close $fh; puts $txt }

# ------------------------------------------------------------------ cells
# ins = data inputs (MSB first), outs = outputs; kind per output: rs (reduced
# swing, high >= RSHI) or fs (full swing, high >= 0.9 VDD); rsin: the cell
# takes reduced-swing data inputs (checked at VRS too).
set RSHI 1.05
set VRS  1.05
set CELLS {
    ssd_fa_carry_1 {ins {A B CI} outs {CO rs CON rs} f carry rsin 1}
    ssd_fa_sum_1   {ins {A B CI CON} outs {S rs} f sum rsin 1}
    dom_fa_carry_1 {ins {A B CI} outs {CO fs CON fs} f carry rsin 0}
    dom_fa_sum_1   {ins {A B CI CON} outs {S fs} f sum rsin 0}
    rjb_fa_carry_1 {ins {A B CI} outs {CO rs CON fs} f carry rsin 1}
    rjb_fa_sum_1   {ins {A B CI CON} outs {S rs} f sum rsin 1}
    ssd_and3_1     {ins {A B C} outs {X rs} f and rsin 1}
    ssd_or2_1      {ins {A B} outs {X rs} f or rsin 1}
    ssd_and2_2     {ins {A B} outs {X rs} f and rsin 1}
    ssd_and2_1     {ins {A B} outs {X rs} f and rsin 1}
    ssd_and2l_1    {ins {A B} outs {X rs} f and rsin 1}
    ssdv_fa_carry_1 {ins {A B CI} outs {CO rs CON rs} f carry rsin 1}
    ssdv_fa_sum_1  {ins {A B CI CON} outs {S rs} f sum rsin 1}
    ssdv_and2l_1   {ins {A B} outs {X rs} f and rsin 1}
    ssdv_and2_1    {ins {A B} outs {X rs} f and rsin 1}
}
proc cget {cell k} { global CELLS; dict get $CELLS $cell $k }
# expected evaluated outputs for input bits (list of 0/1)
proc expect {cell bits} {
    set f [cget $cell f]
    switch $f {
        carry { lassign $bits a b c; set m [expr {($a&&$b)||($c&&($a||$b))}]; return [dict create CO $m CON [expr {!$m}]] }
        sum   { lassign $bits a b c k; return [dict create S [expr {($a&&$b&&$c)||(($a||$b||$c)&&$k)}]] }
        and   { set v 1; foreach x $bits { set v [expr {$v && $x}] }; return [dict create X $v] }
        or    { set v 0; foreach x $bits { set v [expr {$v || $x}] }; return [dict create X $v] }
    }
}
proc prechg {o} { expr {$o eq "CON" ? 1 : 0} }

# generic instance: port -> net (VGND/VNB -> 0, VPB/VPWR -> vpwr, V_REF ->
# vref, others lower case unless mapped in MAP)
proc ginst {name cell {sizes {}} {map {}}} {
    regexp -line {^\.subckt\s+\S+\s+(.*)$} [subckt $cell $sizes] - ports
    set nets {}
    foreach p $ports {
        if {[dict exists $map $p]} { lappend nets [dict get $map $p]; continue }
        switch $p { VGND - VNB { lappend nets 0 } VPB - VPWR { lappend nets vpwr } V_REF { lappend nets vref } default { lappend nets [string tolower $p] } }
    }
    return "$name $nets $cell"
}
# PWL from {t v ...} absolute breakpoints with RAMP edges (NRZ steps)
proc steps {name node pts} {
    global RAMP
    set s "V$name $node 0 PWL(0 [lindex $pts 1]"; set prev [lindex $pts 1]
    foreach {t v} [lrange $pts 2 end] {
        if {$v != $prev} { append s " [format %.6g $t] $prev [format %.6g [expr {$t+[sec $RAMP]}]] $v" }
        set prev $v
    }
    return "$s)"
}
# vector sequence: every vector entered from every other one (as checks/sim.tcl)
proc allpairs {nd} {
    set nv [expr {1<<$nd}]; set s {}
    for {set a 0} {$a < $nv} {incr a} { for {set b 0} {$b < $nv} {incr b} { lappend s $a $b } }
    return $s
}
proc bitsof {v nd} { set r {}; for {set i [expr {$nd-1}]} {$i >= 0} {incr i -1} { lappend r [expr {($v>>$i)&1}] }; return $r }

# ---------------------------------------------------------------- vector deck
# NRZ data as the sign-off check: data change 0.5 ns after CLK falls, CLK low
# the first half of each 10 ns cycle.  Measures per cycle k and output o:
# p<k>o (end of precharge - 0.2 ns), e<k>o (end of evaluate - 0.2 ns),
# d<k>o (CLK 0.9 V -> o at TH, outputs that switch in evaluate),
# g<k>o (max of a low output / min of a high one over the evaluate).
proc vec_deck {dir cell sizes c vref vin seq {T 10n} {extra ""}} {
    global SUPPLY CLOAD
    set T [sec $T]; set H [expr {$T/2}]
    set ins [cget $cell ins]; set nd [llength $ins]
    set b "$SUPPLY\nVref vref 0 $vref\n[subckt $cell $sizes]\n[ginst X1 $cell $sizes]\n"
    foreach {o k} [cget $cell outs] { append b "CL$o [string tolower $o] 0 $CLOAD\n" }
    append b $extra
    set clk {0 0}; foreach i $ins { set p($i) {0 0} }
    set k 0
    foreach v $seq {
        set ts [expr {$T + $k*$T}]
        foreach i $ins bit [bitsof $v $nd] { lappend p($i) [expr {$ts+0.5e-9}] [expr {$bit ? $vin : 0}] }
        lappend clk $ts 0 [expr {$ts+$H}] 1.8
        incr k
    }
    lappend clk [expr {$T+$k*$T}] 0
    append b "[steps clk clk $clk]\n"
    foreach i $ins { append b "[steps [string tolower $i] [string tolower $i] $p($i)]\n" }
    set tstop [expr {$T+$k*$T}]
    append b ".tran 10p $tstop 0 20p\n"
    set k 0
    foreach v $seq {
        set ts [expr {$T + $k*$T}]; set te [expr {$ts+$H}]
        set ex [expect $cell [bitsof $v $nd]]
        foreach {o kind} [cget $cell outs] {
            set n [string tolower $o]
            set th [expr {$kind eq "rs" ? 0.55 : 0.9}]
            append b ".meas tran p${k}$n find v($n) at=[expr {$te-0.2e-9}]\n"
            append b ".meas tran e${k}$n find v($n) at=[expr {$ts+$T-0.2e-9}]\n"
            set hi [dict get $ex $o]; set pc [prechg $o]
            if {$hi != $pc} {
                set rf [expr {$hi ? "rise" : "fall"}]
                append b ".meas tran d${k}$n trig v(clk) val=0.9 td=[expr {$te-0.1e-9}] rise=1 targ v($n) val=$th td=$te $rf=1\n"
            } else {
                append b ".meas tran g${k}$n [expr {$hi ? "min" : "max"}] v($n) from=$te to=[expr {$ts+$T}]\n"
            }
        }
        incr k
    }
    append b ".meas tran evdd integ i(vdd) from=[sec $T] to=$tstop\n.meas tran evref integ i(vref) from=[sec $T] to=$tstop\n"
    deck $dir $c $b
}
# judge: dict ok, dmax (s), lo (highest low sample), hi (lowest high sample
# per output), glitch (worst evaluate excursion of a static output), E/cycle (fJ)
proc vec_judge {cell m seq vref} {
    global RSHI VDD
    set ins [cget $cell ins]; set nd [llength $ins]
    set ok 1; set dmax 0; set lo 0; set glo 0; set ghi 9
    foreach {o kind} [cget $cell outs] { set hi($o) 9 }
    set k 0
    foreach v $seq {
        set ex [expect $cell [bitsof $v $nd]]
        foreach {o kind} [cget $cell outs] {
            set n [string tolower $o]
            set hth [expr {$kind eq "rs" ? $RSHI : 0.9*$VDD}]
            foreach {ph want} [list p [prechg $o] e [dict get $ex $o]] {
                set x [get $m $ph$k$n]
                if {![string is double -strict $x]} { set ok 0; continue }
                if {$want} { if {$x < $hi($o)} { set hi($o) $x }; if {$x < $hth} { set ok 0 } } \
                else { if {$x > $lo} { set lo $x }; if {$x > 0.18} { set ok 0 } }
            }
            if {[dict get $ex $o] != [prechg $o]} {
                set d [get $m d$k$n]
                if {![string is double -strict $d]} { set ok 0 } elseif {$d > $dmax} { set dmax $d }
            } else {
                set g [get $m g$k$n]
                if {[dict get $ex $o]} { if {$g < $ghi} { set ghi $g } } else { if {$g > $glo} { set glo $g } }
            }
        }
        incr k
    }
    set e [expr {(-$VDD*[get $m evdd 0] - $vref*[get $m evref 0])*1e15/[llength $seq]}]
    dict create ok $ok dmax $dmax lo $lo hi [array get hi] glo $glo ghi $ghi e $e
}

# ------------------------------------------------------------------ step vec
# every vector at tt_025C and ss_100C, n=0, inputs at 1.8 V and at VRS.
set VCORN {tt_025C_1v80 ss_100C_1v80}
proc step_vec {{cells {}} {name vec}} {
    global OUT VCORN VRS
    if {$cells eq ""} { set cells {ssd_fa_carry_1 ssd_fa_sum_1 ssdv_fa_carry_1 ssdv_fa_sum_1 dom_fa_carry_1 dom_fa_sum_1 rjb_fa_carry_1 rjb_fa_sum_1 ssd_and3_1 ssd_or2_1 ssd_and2_2 ssd_and2_1} }
    set dirs {}
    foreach cell $cells { foreach c $VCORN { foreach vin [expr {[cget $cell rsin] ? [list 1.8 $VRS] : {1.8}}] {
        set seq [allpairs [llength [cget $cell ins]]]
        lappend dirs [vec_deck $OUT/$name/$cell.$c.$vin $cell {} $c 1.8 $vin $seq]
        set SEQ($cell) $seq
    }}}
    set res [runall $dirs]
    set t "n=0 (V_REF 1.8 V), 5 fF on every output, 62.5 ps ramps, 10 ns cycle; every vector entered from every other one (NRZ data, changed 0.5 ns after CLK falls, as checks/sim.tcl).\n"
    append t "delay = CLK 0.9 V -> output at 0.55 V (reduced swing) / 0.9 V (full swing), worst vector; CON: its fall.  high min / low max = worst sampled level 0.2 ns before each phase ends.\n"
    append t "glitch = highest level of a low output (lowest of a high CON) during an evaluate.  E = energy per cycle from VPWR + V_REF averaged over the run (input/CLK drivers excluded).\n\n"
    append t "| cell | corner | input high (V) | pass | delay (ps) | high min (V) per output | low max (V) | glitch lo / hi (V) | E/cycle (fJ) |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        regexp {^([^.]+)\.(\w+_1v80)\.([0-9.]+)$} [file tail $d] - cell c vin
        set j [vec_judge $cell [dict get $res $d] $SEQ($cell) 1.8]
        set his {}; foreach {o v} [dict get $j hi] { lappend his "$o [f $v]" }
        append t "| $cell | $c | $vin | [expr {[dict get $j ok] ? "yes" : "**NO**"}] | [ps [dict get $j dmax]] | [join $his {, }] | [f [dict get $j lo]] | [f [dict get $j glo]] / [f [dict get $j ghi]] | [f [dict get $j e] %.1f] |\n"
    }
    report $name $t
}

# ------------------------------------------------------------------ swing
# stated-swing data: low end = lowest high sample 5 ns into a phase (step
# vec, 1.8 V and 1.05 V inputs); high end = the level after 1 us in the phase
# (2 us cycle, all-ones evaluate / long precharge), inputs 1.8 V.
proc step_swing {} {
    global OUT VCORN
    set cells {ssd_fa_carry_1 ssd_fa_sum_1 ssdv_fa_carry_1 ssdv_fa_sum_1 rjb_fa_carry_1 rjb_fa_sum_1 ssd_and2l_1 ssdv_and2l_1}
    set corners {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ff_100C_1v80}
    set dirs {}
    foreach cell $cells { foreach c $corners {
        set nv [expr {1 << [llength [cget $cell ins]]}]
        set seq [list 0 [expr {$nv-1}] 0 [expr {$nv-1}]]
        set SEQ($cell) $seq
        lappend dirs [vec_deck $OUT/swing/$cell.$c $cell {} $c 1.8 1.8 $seq 2u]
    }}
    set res [runall $dirs]
    set t "Resting high level after 1 us in the phase (2 us cycle, inputs 1.8 V, n=0, 5 fF): CO/S/X after 1 us of all-ones evaluate, CON after 1 us of precharge.  V.\n\n| cell | corner | output | level after 1 us (V) |\n|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell c
        set m [dict get $res $d]
        foreach {o kind} [cget $cell outs] {
            set n [string tolower $o]
            set v [expr {$o eq "CON" ? [get $m p2$n] : [get $m e3$n]}]
            append t "| $cell | $c | $o | [f $v] |\n"
        }
    }
    report swing $t
}

# ------------------------------------------------------------------ step vmin
# lowest data-input high (0.60..1.40 V, 50 mV) with every vector correct.
proc step_vmin {{cells {}} {corners {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80}} {name vmin} {n 0}} {
    global OUT
    if {$cells eq ""} { set cells {ssd_fa_carry_1 ssd_fa_sum_1 ssdv_fa_carry_1 ssdv_fa_sum_1 rjb_fa_carry_1 rjb_fa_sum_1 dom_fa_carry_1 dom_fa_sum_1 ssd_and3_1 ssd_or2_1 ssd_and2_2 ssd_and2_1} }
    set dirs {}
    foreach cell $cells { foreach c $corners {
        set nd [llength [cget $cell ins]]
        # 3-input cells: every pair; the 4-input sum: every vector from 0 and from all-ones
        if {$nd <= 3} { set seq [allpairs $nd] } else {
            set seq {}; for {set v 0} {$v < 16} {incr v} { lappend seq 0 $v 15 $v }
        }
        set SEQ($cell) $seq
        for {set v 60} {$v <= 140} {incr v 5} {
            set vin [format %.2f [expr {$v/100.}]]
            lappend dirs [vec_deck $OUT/$name/$cell.$c.$vin $cell {} $c [vref $c $n] $vin $seq]
        }
    }}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^([^.]+)\.(\w+_1v80)\.([0-9.]+)$} [file tail $d] - cell c vin
        set j [vec_judge $cell [dict get $res $d] $SEQ($cell) [vref $c $n]]
        if {[dict get $j ok] && (![info exists V($cell.$c)] || $vin < $V($cell.$c))} { set V($cell.$c) $vin; set D($cell.$c) [dict get $j dmax] }
        if {$vin eq "1.05"} { set D105($cell.$c) [expr {[dict get $j ok] ? [dict get $j dmax] : ""}] }
    }
    set t "n=$n, 10 ns cycle, 5 fF, every 3-input vector pair (sum half: every vector from 0000 and from 1111); data high swept 0.60..1.40 V in 50 mV steps; pass = every vector right at both phase ends (low <= 0.18 V, reduced-swing high >= 1.05 V, full-swing high >= 1.62 V).\n\n"
    append t "| cell | corner | lowest working input high (V) | delay there (ps) | delay at 1.05 V (ps) | margin to 1.05 V (V) |\n|---|---|---|---|---|---|\n"
    foreach cell $cells { foreach c $corners {
        set vm [expr {[info exists V($cell.$c)] ? $V($cell.$c) : "none"}]
        append t "| $cell | $c | [expr {$vm eq "none" ? "> 1.40" : $vm}] | [expr {$vm eq "none" ? "--" : [ps $D($cell.$c)]}] | [expr {[info exists D105($cell.$c)] ? [ps $D105($cell.$c)] : "--"}] | [expr {$vm eq "none" ? "--" : [f [expr {1.05-$vm}] %.2f]}] |\n"
    }}
    report $name $t
}

# ------------------------------------------------------------------ skew
# carry on CLK, sum on an ideal CLKD whose rise lags CLK by SK and whose fall
# lags by TF; CON wired carry -> sum (no extra load), 5 fF on CO and S.
# Pass: S right at the end of every evaluate, S stays < 0.3 V in every
# sum-0 evaluate and for 1 ns into the next precharge.
# per-cell size overrides for the chain benches (explorations)
set CHSZ {}
proc fa_pair {fam} { list ${fam}_fa_carry_1 ${fam}_fa_sum_1 }
proc chain_deck {dir fam c vref vin sk tf {useclkdly 0} {seq {}} {ta ""}} {
    global SUPPLY CLOAD
    lassign [fa_pair $fam] cc sc
    set T 10e-9; set H 5e-9
    if {$seq eq ""} { set seq [allpairs 3] }
    global CHSZ
    set zc [expr {[dict exists $CHSZ $cc] ? [dict get $CHSZ $cc] : {}}]
    set zs [expr {[dict exists $CHSZ $sc] ? [dict get $CHSZ $sc] : {}}]
    set b "$SUPPLY\nVref vref 0 $vref\n[subckt $cc $zc]\n[subckt $sc $zs]\n"
    append b "[ginst XC $cc $zc]\n[ginst XS $sc $zs {CLK clkd}]\nCLco co 0 $CLOAD\nCLs s 0 $CLOAD\n"
    set clk {0 0}; set cd {0 0}; foreach i {a b ci} { set p($i) {0 0} }
    set k 0
    foreach v $seq {
        set ts [expr {$T + $k*$T}]
        if {$ta eq ""} {
            foreach i {a b ci} bit [bitsof $v 3] { lappend p($i) [expr {$ts+0.5e-9}] [expr {$bit ? $vin : 0}] }
            lappend cd [expr {$ts+$tf}] 0 [expr {$ts+$H+$sk}] 1.8
        } else {
            # late data: RZ inputs rise TA after CLK rises (a previous domino
            # stage's outputs), fall 0.3 ns into the next precharge; CLKD rises SK after the data
            foreach i {a b ci} bit [bitsof $v 3] { lappend p($i) [expr {$ts+$H+$ta}] [expr {$bit ? $vin : 0}] [expr {$ts+$T+0.3e-9}] 0 }
            lappend cd [expr {$ts+$tf}] 0 [expr {$ts+$H+$ta+$sk}] 1.8
        }
        lappend clk $ts 0 [expr {$ts+$H}] 1.8
        incr k
    }
    lappend clk [expr {$T+$k*$T}] 0; lappend cd [expr {$T+$k*$T+$tf}] 0
    append b "[steps clk clk $clk]\n"
    if {$useclkdly} { append b "[subckt ssd_clkdly_1 {}]\n[ginst XD ssd_clkdly_1]\n" } else { append b "[steps clkd clkd $cd]\n" }
    foreach i {a b ci} { append b "[steps $i $i $p($i)]\n" }
    set tstop [expr {$T+$k*$T}]
    append b ".tran 10p $tstop 0 20p\n"
    set k 0
    foreach v $seq {
        set ts [expr {$T + $k*$T}]; set te [expr {$ts+$H}]
        lassign [bitsof $v 3] a bb ci
        set sum [expr {($a+$bb+$ci)%2}]; set cy [expr {$a+$bb+$ci >= 2}]
        append b ".meas tran es$k find v(s) at=[expr {$ts+$T-0.2e-9}]\n.meas tran eco$k find v(co) at=[expr {$ts+$T-0.2e-9}]\n"
        append b ".meas tran econ$k find v(con) at=[expr {$ts+$T-0.2e-9}]\n.meas tran ps$k find v(s) at=[expr {$te-0.2e-9}]\n"
        if {$sum} {
            append b ".meas tran ds$k trig v(clk) val=0.9 td=[expr {$te-0.1e-9}] rise=1 targ v(s) val=[expr {$fam eq "dom" ? 0.9 : 0.55}] td=$te rise=1\n"
        } else {
            append b ".meas tran gs$k max v(s) from=$te to=[expr {$ts+$T+1e-9}]\n"
        }
        if {$cy} { append b ".meas tran dcon$k trig v(clk) val=0.9 td=[expr {$te-0.1e-9}] rise=1 targ v(con) val=[expr {$fam eq "ssd" ? 0.55 : 0.9}] td=$te fall=1\n" }
        incr k
    }
    if {$useclkdly} { append b ".meas tran dclkd trig v(clk) val=0.9 td=[expr {$T+$H-0.1e-9}] rise=1 targ v(clkd) val=0.9 rise=1 td=[expr {$T+$H}]\n" }
    append b ".meas tran evdd integ i(vdd) from=[expr {$T}] to=$tstop\n.meas tran evref integ i(vref) from=$T to=$tstop\n"
    deck $dir $c $b
}
proc chain_judge {fam m {seq {}}} {
    global RSHI VDD
    if {$seq eq ""} { set seq [allpairs 3] }
    set hth [expr {$fam eq "dom" ? 0.9*$VDD : $RSHI}]
    set ok 1; set ds 0; set dc 0; set g 0; set hmin 9
    set k 0
    foreach v $seq {
        lassign [bitsof $v 3] a bb ci
        set sum [expr {($a+$bb+$ci)%2}]; set cy [expr {$a+$bb+$ci >= 2}]
        set es [get $m es$k 9]; set eco [get $m eco$k 9]
        if {$sum} { if {$es < $hth} { set ok 0 }; if {$es < $hmin} { set hmin $es }
            set d [get $m ds$k]; if {![string is double -strict $d]} { set ok 0 } elseif {$d > $ds} { set ds $d }
        } else { set gg [get $m gs$k 9]; if {$gg > $g} { set g $gg }; if {$gg > 0.3 || $es > 0.18} { set ok 0 } }
        if {[get $m ps$k 9] > 0.18} { set ok 0 }
        if {$cy} { if {$eco < $hth} { set ok 0 }; set d [get $m dcon$k]; if {[string is double -strict $d] && $d > $dc} { set dc $d } } \
        elseif {$eco > 0.18} { set ok 0 }
        incr k
    }
    dict create ok $ok ds $ds dcon $dc glitch $g hmin $hmin
}
set SKCORN {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80 ff_100C_1v80}
proc step_skew {{tf 0}} {
    global OUT SKCORN VRS
    set dirs {}
    foreach fam {ssd ssdv rjb dom} { foreach c $SKCORN { foreach vin [expr {$fam eq "dom" ? {1.8} : [list 1.8 $VRS]}] {
        for {set sk -100} {$sk <= 500} {incr sk 25} {
            lappend dirs [chain_deck $OUT/skew$tf/$fam.$c.$vin.$sk $fam $c 1.8 $vin [expr {$sk*1e-12}] [expr {$tf*1e-12}]]
        }
    }}}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(\w+)\.(\w+_1v80)\.([0-9.]+)\.(-?\d+)$} [file tail $d] - fam c vin sk
        set j [chain_judge $fam [dict get $res $d]]
        set key $fam.$c.$vin
        if {![dict get $j ok]} { if {![info exists BAD($key)] || $sk > $BAD($key)} { set BAD($key) $sk } }
        set J($key.$sk) $j
        if {![info exists ALL($key)]} { set ALL($key) {} }; lappend ALL($key) $sk
    }
    set t "Carry half on CLK, sum half on an ideal delayed clock: rise lags CLK by the skew, fall lags by $tf ps.  CON wired carry -> sum only, 5 fF on CO and S, n=0, every 3-input vector pair, 10 ns cycle.\n"
    append t "Skew swept -100..500 ps in 25 ps steps.  Pass = S, CO right at both phase ends and S < 0.3 V through every sum-0 evaluate and 1 ns of the next precharge.\n"
    append t "needed skew = smallest skew above which every skew passes.  CON fall = CLK 0.9 V -> CON at 0.55 V (ssd) / 0.9 V (dom, rjb), worst vector.\n\n"
    append t "| family | corner | input high (V) | needed skew (ps) | CON fall (ps) | S glitch at skew 0 (V) | CLK->S at needed skew (ps) |\n|---|---|---|---|---|---|---|\n"
    foreach fam {ssd ssdv rjb dom} { foreach c $SKCORN { foreach vin [expr {$fam eq "dom" ? {1.8} : [list 1.8 $VRS]}] {
        set key $fam.$c.$vin
        if {[info exists BAD($key)]} { set need [expr {$BAD($key)+25}] } else { set need "<= -100" }
        if {$need > 500} { set need "> 500" }
        set j0 $J($key.0)
        set jn [expr {[info exists J($key.$need)] ? $J($key.$need) : $j0}]
        append t "| $fam | $c | $vin | $need | [ps [dict get $j0 dcon]] | [f [dict get $j0 glitch]] | [ps [dict get $jn ds]] |\n"
    }}}
    report skew$tf $t
}

# ------------------------------------------------------------------ setup
# late data (ripple through a multiplier): inputs rise TA = 1 ns after CLK;
# the sum clock rises SK after the data; smallest SK that passes.
proc step_setup {{ta 1000}} {
    global OUT VRS
    set corners {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ff_100C_1v80}
    set dirs {}
    foreach fam {ssd rjb dom} { foreach c $corners { foreach vin [expr {$fam eq "dom" ? {1.8} : [list 1.8 $VRS]}] {
        for {set sk -100} {$sk <= 500} {incr sk 25} {
            lappend dirs [chain_deck $OUT/setup/$fam.$c.$vin.$sk $fam $c 1.8 $vin [expr {$sk*1e-12}] 0 0 {} [expr {$ta*1e-12}]]
        }
    }}}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(\w+)\.(\w+_1v80)\.([0-9.]+)\.(-?\d+)$} [file tail $d] - fam c vin sk
        set j [chain_judge $fam [dict get $res $d]]
        set key $fam.$c.$vin
        if {![dict get $j ok]} { if {![info exists BAD($key)] || $sk > $BAD($key)} { set BAD($key) $sk } }
    }
    set t "Late data: A, B, CI (RZ) rise $ta ps after CLK (the carry half is already evaluating), the sum clock rises SK after them (fall with CLK).  CON wired carry -> sum only, 5 fF on CO and S, n=0, every 3-input vector pair.\n"
    append t "SK swept -100..500 ps in 25 ps steps; needed setup = smallest SK above which every SK passes (same pass rule as the skew table).\n\n"
    append t "| family | corner | input high (V) | needed setup, data -> sum clock (ps) |\n|---|---|---|---|\n"
    foreach fam {ssd rjb dom} { foreach c $corners { foreach vin [expr {$fam eq "dom" ? {1.8} : [list 1.8 $VRS]}] {
        set key $fam.$c.$vin
        if {[info exists BAD($key)]} { set need [expr {$BAD($key)+25}] } else { set need "<= -100" }
        if {$need ne "<= -100" && $need > 500} { set need "> 500" }
        append t "| $fam | $c | $vin | $need |\n"
    }}}
    report setup $t
}

# ------------------------------------------------------------------ chain
# carry + ssd_clkdly_1 + sum, every 3-input vector pair, 5 corners.
proc step_chain {} {
    global OUT SKCORN VRS
    set dirs {}
    foreach fam {ssd ssdv rjb dom} { foreach c $SKCORN { foreach vin [expr {$fam eq "dom" ? {1.8} : [list 1.8 $VRS]}] {
        lappend dirs [chain_deck $OUT/chain/$fam.$c.$vin $fam $c 1.8 $vin 0 0 1]
    }}}
    set res [runall $dirs]
    set t "Carry half on CLK, ssd_clkdly_1 (CLK -> CLKD) clocking the sum half, CON wired carry -> sum only, 5 fF on CO and S, n=0, every 3-input vector pair (128 cycles of 10 ns).\n"
    append t "CLK->S = CLK 0.9 V to S at 0.55 V (ssd, rjb) / 0.9 V (dom), worst vector; E = all three cells incl. the delay line, per cycle, from VPWR + V_REF.\n\n"
    append t "| family | corner | input high (V) | pass | CLK->CLKD (ps) | CLK->CON fall (ps) | CLK->S (ps) | S high min (V) | S glitch max (V) | E/cycle (fJ) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        regexp {^(\w+)\.(\w+_1v80)\.([0-9.]+)$} [file tail $d] - fam c vin
        set m [dict get $res $d]; set j [chain_judge $fam $m]
        set e [expr {(-1.8*[get $m evdd 0] - 1.8*[get $m evref 0])*1e15/[llength [allpairs 3]]}]
        append t "| $fam | $c | $vin | [expr {[dict get $j ok] ? "yes" : "**NO**"}] | [ps [get $m dclkd]] | [ps [dict get $j dcon]] | [ps [dict get $j ds]] | [f [dict get $j hmin]] | [f [dict get $j glitch]] | [f $e %.1f] |\n"
    }
    report chain $t
}

# ------------------------------------------------------------------ clkdly
proc step_clkdly {{sizes {}} {name clkdly}} {
    global OUT SKCORN SUPPLY CLOAD
    set dirs {}
    foreach c $SKCORN {
        set b "$SUPPLY\n[subckt ssd_clkdly_1 $sizes]\n[ginst X1 ssd_clkdly_1 $sizes]\nCL clkd 0 $CLOAD\n"
        append b "[steps clk clk {0 0 5e-9 1.8 10e-9 0 15e-9 1.8 20e-9 0}]\n.tran 5p 25n 0 10p\n"
        append b ".meas tran dr trig v(clk) val=0.9 rise=2 targ v(clkd) val=0.9 rise=2\n.meas tran df trig v(clk) val=0.9 fall=2 targ v(clkd) val=0.9 fall=2\n"
        append b ".meas tran tr trig v(clkd) val=0.18 rise=2 targ v(clkd) val=1.62 rise=2\n.meas tran e integ i(vdd) from=10n to=20n\n"
        lappend dirs [deck $OUT/$name/$c $c $b]
    }
    set res [runall $dirs]
    set t "ssd_clkdly_1, 5 fF on CLKD, CLK 62.5 ps ramps, 10 ns cycle.  Delays CLK 0.9 V -> CLKD 0.9 V.\n\n| corner | CLK->CLKD rise (ps) | CLK->CLKD fall (ps) | CLKD rise 10-90 (ps) | E/cycle (fJ) |\n|---|---|---|---|---|\n"
    set lo 1; set hi 0
    foreach d $dirs {
        set c [file tail $d]; set m [dict get $res $d]
        append t "| $c | [ps [get $m dr]] | [ps [get $m df]] | [ps [get $m tr]] | [f [expr {-1.8e15*[get $m e 0]}] %.1f] |\n"
        set lo [expr {min($lo,[get $m dr 1])}]; set hi [expr {max($hi,[get $m dr 0])}]
    }
    append t "\nrise delay over the 5 corners: [ps $lo] .. [ps $hi] ps (max/min [f [expr {$hi/$lo}] %.2f])\n"
    report $name $t
}

# ------------------------------------------------------------------ receivers
# A: 0 -> VA at 5 ns, back to 0 at 505 ns; X non-inverting.
proc rcvx_deck {dir cell sizes c va} {
    global SUPPLY CLOAD
    set b "$SUPPLY\nVref vref 0 1.8\n[subckt $cell $sizes]\n[ginst X1 $cell $sizes]\nCL x 0 $CLOAD\n"
    append b "[pwl a a [list 0 0 5n $va 505n 0]]\n.tran 5p 1005n 0 1n\n"
    set h [expr {$va/2.}]
    append b ".meas tran dr trig v(a) val=$h rise=1 targ v(x) val=0.9 rise=1\n.meas tran df trig v(a) val=$h fall=1 targ v(x) val=0.9 fall=1\n"
    append b ".meas tran xh find v(x) at=504n\n.meas tran xl find v(x) at=1004n\n"
    foreach {nm t1 t2} {h 450n 500n l 950n 1000n} {
        append b ".meas tran ivdd_$nm avg i(vdd) from=$t1 to=$t2\n.meas tran iref_$nm avg i(vref) from=$t1 to=$t2\n"
    }
    deck $dir $c $b
}
proc step_rcv {{cells {ssd_rcv_1 ssd_rcv_4}} {variants {{} {}}} {name rcv}} {
    global OUT
    set dirs {}
    foreach cell $cells { foreach {vn sz} $variants { foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {
        for {set v 50} {$v <= 180} {incr v 5} {
            set va [format %.2f [expr {$v/100.}]]
            lappend dirs [rcvx_deck $OUT/$name/$cell.$vn.$c.$va $cell $sz $c $va]
        }
    }}}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(.*_1v80)\.([0-9.]+)$} [file tail $d] - key va
        if {[rcv_ok [dict get $res $d]] && (![info exists V($key)] || $va < $V($key))} { set V($key) $va }
    }
    set t "n=0 (V_REF 1.8 V), 5 fF on X, A 0 -> A high at 5 ns, 500 ns high, 500 ns low.  Pass = X > 1.62 V / < 0.18 V after 500 ns and both edges switch.  Delays A 50 % -> X 0.9 V.  Static currents = mean over the last 50 ns of each half (drawn from the source).\n\n"
    append t "| cell | variant | corner | lowest working A high (V) | A high (V) | A->X rise (ps) | A->X fall (ps) | I(VPWR) A high (nA) | I(VPWR) A=0 (nA) | I(V_REF) A high (pA) | I(V_REF) A=0 (pA) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach cell $cells { foreach {vn sz} $variants { foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {
        set key $cell.$vn.$c
        set vm [expr {[info exists V($key)] ? $V($key) : "none"}]
        foreach va {1.05 1.80} {
            set m [dict get $res $OUT/$name/$key.$va]
            append t "| $cell | $vn | $c | $vm | $va | [ps [get $m dr]] | [ps [get $m df]] | [f [expr {-1e9*[get $m ivdd_h]}] %.2f] | [f [expr {-1e9*[get $m ivdd_l]}] %.2f] | [f [expr {-1e12*[get $m iref_h]}] %.1f] | [f [expr {-1e12*[get $m iref_l]}] %.1f] |\n"
        }
    }}}
    report $name $t
}

# ------------------------------------------------------------------ V_REF DC
# generator + N clamp gates (nfet_01v8 0.65/0.15, drain VPWR, source/body 0:
# the largest gate leakage), DC operating point.
set GCORN {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80 ff_100C_1v80}
proc step_vref {{Ns {0 1 3 10 30 100 300 1000 3000}}} {
    global OUT GCORN SUPPLY
    set dirs {}
    foreach g {ssd_vref_n0 ssd_vref_n1} { foreach c $GCORN { foreach N $Ns {
        set b "$SUPPLY\n[subckt $g {}]\n[ginst X1 $g]\n"
        if {$N > 0} { append b "XL vpwr vref 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=$N\n" }
        append b ".op\n.control\nop\necho vref = \$&v(vref)\necho ivdd = \$&i(vdd)\n.endc"
        lappend dirs [deck $OUT/vref/$g.$c.$N $c $b]
    }}}
    set res [runall $dirs]
    set t "Generator alone + N clamp gates (nfet_01v8 0.65/0.15, drain VPWR, source and body 0 V: the largest gate leakage), DC operating point.  V_REF in V.\n\n"
    append t "| generator | corner |[join [lmap N $Ns {string cat " N=$N"}] " |"] |\n|---|---|[string repeat ---| [llength $Ns]]\n"
    foreach g {ssd_vref_n0 ssd_vref_n1} { foreach c $GCORN {
        append t "| $g | $c |"
        foreach N $Ns { append t " [f [get [dict get $res $OUT/vref/$g.$c.$N] vref] %.4f] |" }
        append t \n
    }}
    # leakage of one gate
    set dirs {}
    foreach c $GCORN {
        set b "$SUPPLY\nVg g 0 1.8\nXL vpwr g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1000\n.op\n.control\nop\necho ig = \$&i(vg)\n.endc"
        lappend dirs [deck $OUT/vref/gate.$c $c $b]
    }
    set res [runall $dirs]
    append t "\nGate leakage of one clamp gate at 1.8 V (source/body 0 V, drain 1.8 V), from 1000 in parallel:\n\n| corner | I per gate (pA) |\n|---|---|\n"
    foreach c $GCORN { append t "| $c | [f [expr {-1e12*[get [dict get $res $OUT/vref/gate.$c] ig]/1000.}] %.2f] |\n" }
    report vref $t
}
# capacitance at V_REF: small-signal, generator devices with drawn-like
# junction areas (AS/AD = W x 0.29, PS/PD = 2 (W + 0.29)): MB1 alone vs the capacitor
proc step_vrefcap {} {
    global OUT SUPPLY
    set dirs {}
    foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80} { foreach {what dev} {
        mb1 "XMB1 vpwr vpwr vref 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88"
        mb0 "XMB0 vref 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42"
        cap "XMC 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=2.0 m=4"
    } {
        set b "$SUPPLY\nVr vref0 0 1.4 ac 1\nR1 vref0 vref 1\n$dev\n.ac dec 1 1e6 1e6\n.control\nrun\nlet c = -imag(i(vr))/(2*pi*1e6)\necho cap = \$&c\n.endc"
        lappend dirs [deck $OUT/vrefcap/$what.$c $c $b]
    }}
    set res [runall $dirs]
    set t "Small-signal capacitance seen at V_REF (1 MHz, V_REF biased 1.4 V; n=0's MB0 and the capacitor at 1.8 V give the same to 5 %).  Junction areas as drawn-like values (AS = W x 0.29 um).\n\n| corner | MB1 (n=1) at V_REF (fF) | MB0 (n=0) at V_REF (fF) | capacitor 4 x 0.65/2.0 (fF) |\n|---|---|---|---|\n"
    foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80} {
        append t "| $c |"
        foreach w {mb1 mb0 cap} { append t " [f [expr {1e15*[get [dict get $res $OUT/vrefcap/$w.$c] cap]}] %.2f] |" }
        append t \n
    }
    report vrefcap $t
}

# ------------------------------------------------------------------ V_REF tran
# K ssd_and2_1 cells (3 clamp gates each) on one generator, all evaluating
# 11 every 10 ns: V_REF mean and ripple, and the X level 5 ns into evaluate.
proc step_vreftran {{Ks {1 4 16 64}} {ncyc 20} {name vreftran}} {
    global OUT SUPPLY CLOAD
    set dirs {}
    foreach g {ssd_vref_n0 ssd_vref_n1} { foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80} { foreach K $Ks {
        set b "$SUPPLY\n[subckt $g {}]\n[subckt ssd_and2_1 {}]\n[ginst XG $g]\n"
        for {set i 0} {$i < $K} {incr i} { append b "X$i a a clk vref x$i 0 0 vpwr vpwr ssd_and2_1\nC$i x$i 0 $CLOAD\n" }
        set clk {0 0}; set a {0 0}
        for {set k 0} {$k < $ncyc} {incr k} {
            set ts [expr {$k*10e-9}]
            lappend clk [expr {$ts+5e-9}] 1.8 [expr {$ts+10e-9}] 0
            lappend a [expr {$ts+4.5e-9}] 1.8 [expr {$ts+10.5e-9}] 0
        }
        set te [expr {$ncyc*10e-9}]; set t0 [expr {$te-50e-9}]
        append b "[pwl clk clk $clk]\n[pwl a a $a]\n.tran 10p $te 0 50p\n"
        append b ".meas tran vmin min v(vref) from=$t0 to=$te\n.meas tran vmax max v(vref) from=$t0 to=$te\n.meas tran vavg avg v(vref) from=$t0 to=$te\n"
        append b ".meas tran vstart find v(vref) at=1n\n.meas tran x5 find v(x0) at=[expr {$te-10e-9}]\n"
        lappend dirs [deck $OUT/$name/$g.$c.$K $c $b]
    }}}
    set res [runall $dirs]
    set t "K ssd_and2_1 cells (3 clamp gates each) on one generator, A=B=1 RZ every 10 ns cycle (CLK and inputs full swing), 5 fF each, $ncyc cycles from the DC operating point; V_REF over the last 5 cycles and one cell's X 5 ns into its last evaluate.\n\n"
    append t "| generator | corner | K cells (gates) | V_REF at start (V) | V_REF min (V) | V_REF max (V) | V_REF mean (V) | X at 5 ns (V) |\n|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] g c K
        set m [dict get $res $d]
        append t "| $g | $c | $K ([expr {3*$K}]) | [f [get $m vstart]] | [f [get $m vmin]] | [f [get $m vmax]] | [f [get $m vavg]] | [f [get $m x5]] |\n"
    }
    report vreftran $t
}

# ------------------------------------------------------------------ lvt
# ssd_and2_1 against ssd_and2l_1 (nfet_01v8_lvt data devices): lowest working
# input at n=0 and n=1 (1-nA V_REF), tt/ss_100C/ss_n40C/ff_100C, and the
# 0-vector hold at 1 us (leakage of the lvt stack against the keeper).
proc step_lvt {} {
    step_vmin {ssd_and2_1 ssd_and2l_1} {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80 ff_100C_1v80} lvt_n0 0
    step_vmin {ssd_and2_1 ssd_and2l_1} {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80 ff_100C_1v80} lvt_n1 1
}
proc step_lvthold {} {
    global OUT
    set dirs {}
    foreach cell {ssd_and2_1 ssd_and2l_1} { foreach c {tt_025C_1v80 ss_100C_1v80 ff_100C_1v80} {
        lappend dirs [vec_deck $OUT/lvthold/$cell.$c $cell {} $c 1.8 1.05 {0 1 2 3 0 2 1 3} 1u]
        set SEQ $cell
    }}
    set res [runall $dirs]
    set t "1 us cycle (500 ns evaluate), inputs 1.05 V, n=0, vectors 00 01 10 11 00 10 01 11.\n\n| cell | corner | pass | X glitch in 0-vectors (V) | delay (ps) |\n|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell c
        set j [vec_judge $cell [dict get $res $d] {0 1 2 3 0 2 1 3} 1.8]
        append t "| $cell | $c | [expr {[dict get $j ok] ? "yes" : "**NO**"}] | [f [dict get $j glo]] | [ps [dict get $j dmax]] |\n"
    }
    report lvthold $t
}

foreach s $I3STEPS { if {[llength $s] > 1} { step_[lindex $s 0] {*}[lrange $s 1 end] } else { step_$s } }
