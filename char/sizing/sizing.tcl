# Schematic-level sizing and margin study (reports/sizing.md).
#   usage: tclsh char/sizing/sizing.tcl SIZESET STEP...
#   SIZESET: cur (schematics as committed) or rec (char/sizing/sizes.tcl)
#   STEP: vref clamp func vmin inv rcv energy bands, in this order (results ->
#         build/sizing/SIZESET/<step>.md; state kept in build/sizing/SIZESET/state.tcl)
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] sizes.tcl]
lassign $argv SET
set STEPS [lrange $argv 1 end]
set OUT $BUILD/$SET
file mkdir $OUT
proc sz {cell} { global SET SIZES; if {[dict exists $SIZES $SET $cell]} { dict get $SIZES $SET $cell } else { list } }
proc report {name txt} { global OUT; set fh [open $OUT/$name.md w]; puts $fh $txt; close $fh; puts $txt }
proc state {} { global OUT R; set fh [open $OUT/state.tcl w]; puts $fh [list array set R [array get R]]; close $fh }
if {[file exists $OUT/state.tcl]} { source $OUT/state.tcl }
set SUPPLY "Vdd vpwr 0 $VDD"

# ---------------------------------------------------------------- 1. V_REF
# n=1: one diode-connected nfet_01v8 (W 0.65 L 0.15, body VGND) from VPWR;
# load = 1 nA sink, or only the gates of 20 clamp nFETs (W 0.65 L 0.15,
# drain VPWR, source/body VGND = largest gate leakage).
proc step_vref {} {
    global CORNERS OUT SUPPLY R
    set dirs {}
    foreach c [dict keys $CORNERS] {
        foreach load {1n 0} {
            set b "$SUPPLY\nXMB1 vpwr vpwr vref 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            if {$load eq "1n"} { append b "Ib vref 0 1n\n" } else {
                for {set i 0} {$i < 20} {incr i} { append b "XC$i vpwr vref 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" }
            }
            append b ".op\n.control\nop\necho vref = \$&v(vref)\nprint v(vref)\n.endc"
            lappend dirs [deck $OUT/vref/$c.$load $c $b]
        }
    }
    set res [runall $dirs]
    set t "| corner | n=0 V_REF | n=1 V_REF, 1 nA bleed | n=1 V_REF, 20 clamp gates only |\n|---|---|---|---|\n"
    foreach c [dict keys $CORNERS] {
        set v1 [get [dict get $res $OUT/vref/$c.1n] vref]
        set v0 [get [dict get $res $OUT/vref/$c.0] vref]
        set R(vref,$c,1) $v1; set R(vref,$c,0) 1.8; set R(vref0bleed,$c) $v0
        append t "| $c | 1.800 | [f $v1] | [f $v0] |\n"
    }
    report vref $t; state
}
proc vref {c n} { global R; return $R(vref,$c,$n) }

# V_REF source value: n=0 -> VDD; n=1 -> measured with 1 nA bleed ("lo") or
# with only clamp-gate leakage ("hi")
proc vref {c n {kind lo}} {
    global R
    if {$n == 0} { return 1.8 }
    if {$kind eq "lo"} { return $R(vref,$c,1) } else { return $R(vref0bleed,$c) }
}
proc isand {cell} { string match *and2* $cell }
proc hasref {cell} { expr {![string match dom_* $cell]} }

# ---------------------------------------------------------------- 2. clamp levels
# AND2: 0-20 ns CLK=1, A=B=1.8 (PRE low, X high); CLK falls at 20 ns -> PRE
# measured 5 ns and 1 us later; CLK rises at 1020 ns with A=B=1.8 -> X
# measured 5 ns and 1 us later.  INV: A=1.8 until 20 ns, Y 5 ns / 1 us after A falls.
proc step_clamp {} {
    global CORNERS OUT SUPPLY R CLOAD
    set cells {ssd_inv_rs_1 ssdv_inv_rs_1 ssd_and2_1 ssdv_and2_1 rjb_and2_1}
    set dirs {}
    foreach cell $cells { foreach c [dict keys $CORNERS] { foreach n {0 1} { foreach k {lo hi} {
        set b "$SUPPLY\nVref vref 0 [vref $c $n $k]\n[subckt $cell [sz $cell]]\n[inst $cell [sz $cell]]\nCL x 0 $CLOAD\n"
        if {[isand $cell]} {
            append b [pwl clk clk {0 1.8 20n 0 1020n 1.8}]\n
            append b [pwl a a {0 1.8 20.5n 0 1019.5n 1.8}]\n[pwl b b {0 1.8 20.5n 0 1019.5n 1.8}]\n
            append b ".tran 5p 2020n 0 1n\n"
            foreach {nm t} {5n 25n 1u 1020n} {
                append b ".meas tran pre_$nm find v(x1.pre) at=$t\n"
                if {![string match rjb* $cell]} { append b ".meas tran xc_$nm find v(x1.xc) at=$t\n" }
            }
            foreach {nm t} {5n 1025n 1u 2020n} {
                append b ".meas tran x_$nm find v(x) at=$t\n"
                if {[string match rjb* $cell]} { append b ".meas tran yc_$nm find v(x1.yn) at=$t\n" } \
                else { append b ".meas tran yc_$nm find v(x1.yc) at=$t\n" }
            }
        } else {
            append b "[pwl a a {0 1.8 20n 0}]\n.tran 5p 1020n 0 1n\n"
            foreach {nm t} {5n 25n 1u 1020n} {
                append b ".meas tran x_$nm find v(x) at=$t\n.meas tran yc_$nm find v(x1.yc) at=$t\n"
            }
        }
        lappend dirs [deck $OUT/clamp/$cell.$c.n$n.$k $c $b]
    }}}}
    set res [runall $dirs]
    set t "V_REF: n=0 1.800 V; n=1 from step 1 (\"lo\" = 1 nA bleed, \"hi\" = clamp-gate leakage only).\n"
    append t "Inputs full swing (1.8 V), 62.5 ps ramps, X/Y load 5 fF. Columns: node level 5 ns / 1 us after the phase starts (V).\n\n"
    append t "| cell | corner | n | V_REF | PRE 5ns | PRE 1us | XC 5ns | XC 1us | X(Y) 5ns | X(Y) 1us | YC(YN) 5ns | YC(YN) 1us |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell c n k
        set m [dict get $res $d]; set n [string range $n 1 end]
        foreach q {pre_5n pre_1u xc_5n xc_1u x_5n x_1u yc_5n yc_1u} { set R(clamp,$cell,$c,$n,$k,$q) [get $m $q] }
        append t "| $cell | $c | $n | [f [vref $c $n $k]] ($k) |"
        foreach q {pre_5n pre_1u xc_5n xc_1u x_5n x_1u yc_5n yc_1u} { append t " [f [get $m $q]] |" }
        append t \n
    }
    report clamp $t; state
}

# ---------------------------------------------------------------- AND2 bench
# RZ domino stimulus: period T, CLK low (precharge) the first half; an input
# that is 1 in cycle k rises 0.5 ns before CLK rises and falls 0.5 ns after
# CLK falls.  Input high = VIN (the driving stage's reduced swing), CLK full swing.
# Per cycle k: pre_k (PRE at the CLK rise), x_k (X at the end of evaluate),
# xmax_k, premin_k (over evaluate), d_k (CLK 0.9 V -> X at VTH, 1-vectors only).
set VECS {00 11 10 11 01 11 00 11}
proc and2_deck {dir cell sizes c n T vin vth {vecs {}} {kind lo}} {
    global SUPPLY CLOAD VECS
    if {$vecs eq ""} { set vecs $VECS }
    set T [sec $T]; set H [expr {$T/2}]
    set b "$SUPPLY\n"
    if {[hasref $cell]} { append b "Vref vref 0 [vref $c $n $kind]\n" }
    append b "[subckt $cell $sizes]\n[inst $cell $sizes]\nCL x 0 $::CLOAD\n"
    set clk {0 0}; set sa {0 0}; set sb {0 0}
    set k 0
    foreach v $vecs {
        set t0 [expr {$k*$T}]
        lappend clk [expr {$t0+$H}] 1.8 [expr {$t0+$T}] 0
        foreach bit [split $v ""] var {sa sb} {
            if {$bit} { lappend $var [expr {$t0+$H-0.5e-9}] $vin [expr {$t0+$T+0.5e-9}] 0 }
        }
        incr k
    }
    append b "[pwl clk clk $clk]\n[pwl a a $sa]\n[pwl b b $sb]\n"
    set tmax [expr {$T > 20e-9 ? 1e-9 : 10e-12}]
    append b ".tran 5p [expr {$k*$T}] 0 $tmax\n"
    set k 0
    foreach v $vecs {
        set te [expr {$k*$T+$H}]; set tend [expr {($k+1)*$T}]
        append b ".meas tran pre_$k find v(x1.pre) at=$te\n"
        append b ".meas tran x_$k find v(x) at=[expr {$tend-10e-12}]\n"
        append b ".meas tran xmax_$k max v(x) from=$te to=$tend\n"
        append b ".meas tran premin_$k min v(x1.pre) from=$te to=$tend\n"
        if {$v eq "11"} {
            append b ".meas tran d_$k trig v(clk) val=0.9 td=[expr {$te-1e-9}] rise=1 targ v(x) val=$vth td=$te rise=1\n"
        }
        append b ".meas tran evdd_$k integ i(vdd) from=[expr {$k*$T}] to=$tend\n"
        if {[hasref $cell]} { append b ".meas tran evref_$k integ i(vref) from=[expr {$k*$T}] to=$tend\n" }
        incr k
    }
    deck $dir $c $b
}
# judge one run: list {ok worst-delay xmax-of-0s min-pre-ratio}
proc ps {x} { if {[string is double -strict $x]} { format %.0f [expr {$x*1e12}] } else { return -- } }
proc judge {m vecs vth} {
    set ok 1; set dmax 0; set xm 0; set pr 9
    set k 0
    foreach v $vecs {
        set x [get $m x_$k]; set p0 [get $m pre_$k]; set pm [get $m premin_$k]
        if {$v eq "11"} {
            set d [get $m d_$k]
            if {![string is double -strict $d] || $x < $vth} { set ok 0; set dmax "" } \
            elseif {$dmax ne "" && $d > $dmax} { set dmax $d }
        } else {
            set xx [get $m xmax_$k]
            if {$xx > $xm} { set xm $xx }
            if {$xx > 0.3 || $x > 0.3} { set ok 0 }
            if {$p0 > 0} { set r [expr {$pm/$p0}]; if {$r < $pr} { set pr $r } }
        }
        incr k
    }
    list $ok $dmax $xm $pr
}
# reduced-swing input high for a cell at corner/n: X 5 ns after evaluate starts
proc vin_of {cell c n} {
    global R
    if {[string match dom* $cell]} { return 1.8 }
    if {[info exists R(clamp,$cell,$c,$n,lo,x_5n)]} { return $R(clamp,$cell,$c,$n,lo,x_5n) }
    error "no clamp level for $cell $c n=$n: run step clamp first"
}

# ---------------------------------------------------------------- 3. function
set FCORN {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80 ff_100C_1v80}
set FCELLS {dom_and2_1 rjb_and2_1 ssd_and2_1 ssdv_and2_1}
proc step_func {} {
    global OUT R FCORN FCELLS VECS
    set dirs {}
    foreach cell $FCELLS { foreach c $FCORN { foreach n {0 1} { foreach T {10n 1u} {
        if {$n == 1 && ![hasref $cell]} continue
        set vin [vin_of $cell $c $n]
        set vth [expr {$vin/2}]
        set vin [expr {max($vin, 0.05)}]
        lappend dirs [and2_deck $OUT/func/$cell.$c.n$n.$T $cell [sz $cell] $c $n $T $vin $vth]
        set VTH($cell.$c.n$n.$T) $vth; set VIN($cell.$c.n$n.$T) $vin
    }}}}
    set res [runall $dirs]
    set t "Vectors AB per cycle: $VECS (RZ inputs, high = VIN = the same cell type's X level 5 ns into evaluate at that corner and n,\n"
    append t "from step 2; dom: 1.8 V).  CLK full swing, 62.5 ps ramps (50 ps 10-90 %), X load 5 fF.  delay = CLK 0.9 V -> X = VIN/2, worst of the 11 cycles.\n"
    append t "X0max = highest X during any 0-vector evaluate; PREhold = lowest PRE during a 0-vector evaluate / PRE at its start. pass: every 11 reaches VIN/2, every 0 stays below 0.3 V.\n\n"
    append t "| cell | corner | n | period | VIN (V) | pass | delay (ps) | X0max (V) | PREhold |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        set id [file tail $d]; lassign [split $id .] cell c n T
        lassign [judge [dict get $res $d] $VECS $VTH($id)] ok dl xm pr
        set R(func,$id) [list $ok $dl $xm $pr]
        append t "| $cell | $c | [string range $n 1 end] | $T | [f $VIN($id)] | [expr {$ok ? "yes" : "**NO**"}] | [ps $dl] | [f $xm] | [f $pr %.2f] |\n"
    }
    report func $t; state
}

# ---------------------------------------------------------------- 4. receiver
# A: 0 -> VA at 5 ns (62.5 ps ramp), back to 0 at 505 ns, end 1005 ns.
# delay A (VA/2) -> X (0.9 V); static current = mean over the last 50 ns of each half.
proc rcv_deck {dir sizes c n va {cell ssd_rcv_1} {xth 0.9}} {
    global SUPPLY CLOAD
    set b "$SUPPLY\nVref vref 0 [vref $c $n]\n[subckt $cell $sizes]\n[inst $cell $sizes]\nCL x 0 $CLOAD\n"
    append b "[pwl a a [list 0 0 5n $va 505n 0]]\n.tran 5p 1005n 0 1n\n"
    set h [expr {$va/2.}]
    append b ".meas tran dr trig v(a) val=$h rise=1 targ v(x) val=$xth [expr {$cell eq "ssd_rcv_1" ? "rise" : "fall"}]=1\n"
    append b ".meas tran df trig v(a) val=$h fall=1 targ v(x) val=$xth [expr {$cell eq "ssd_rcv_1" ? "fall" : "rise"}]=1\n"
    append b ".meas tran xh find v(x) at=504n\n.meas tran xl find v(x) at=1004n\n"
    foreach {nm t1 t2} {h 450n 500n l 950n 1000n} {
        append b ".meas tran ivdd_$nm avg i(vdd) from=$t1 to=$t2\n.meas tran iref_$nm avg i(vref) from=$t1 to=$t2\n"
    }
    deck $dir $c $b
}
proc rcv_ok {m} { expr {[get $m xh 0] > 1.62 && [get $m xl 9] < 0.18 && [string is double -strict [get $m dr]]} }
set RCORN {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80}
proc step_rcv {} {
    global OUT R RCORN
    set dirs {}
    foreach c $RCORN { foreach n {0 1} { for {set v 50} {$v <= 180} {incr v 5} {
        set va [format %.2f [expr {$v/100.}]]
        lappend dirs [rcv_deck $OUT/rcv/$c.n$n.$va [sz ssd_rcv_1] $c $n $va]
    }}}
    set res [runall $dirs]
    # lowest passing level, and detail at the ssd clamp level (X 5 ns) and 1.8 V
    foreach d $dirs {
        regexp {^(.*\.n(\d))\.([0-9.]+)$} [file tail $d] - key n va
        if {[rcv_ok [dict get $res $d]] && (![info exists V($key)] || $va < $V($key))} { set V($key) $va }
    }
    set t "ssd_rcv_1, X load 5 fF, A ramp 62.5 ps, V_REF n=0 1.8 V / n=1 1-nA value.  Sweep A high 0.50..1.80 V in 50 mV steps; pass = X > 1.62 V after 500 ns high and < 0.18 V after 500 ns low, both edges switch.\n\n"
    append t "| corner | n | lowest passing A high (V) | A high used below (V) | A->X rise (ps) | A->X fall (ps) | I(VPWR) A=1 (nA) | I(VPWR) A=0 (nA) | I(V_REF) A=1 (pA) | I(V_REF) A=0 (pA) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach c $RCORN { foreach n {0 1} {
        set vmin [expr {[info exists V($c.n$n)] ? $V($c.n$n) : "none"}]
        set R(rcv,vmin,$c,$n) $vmin
        foreach lvl [list [format %.2f [expr {floor(100*[get_level ssd_and2_1 $c $n])/100.}]] 1.80] {
            set lvl [format %.2f [expr {max(0.5, round($lvl*20)/20.)}]]
            set m [dict get $res $OUT/rcv/$c.n$n.$lvl]
            append t "| $c | $n | $vmin | $lvl | [ps [get $m dr]] | [ps [get $m df]] | [f [expr {-1e9*[get $m ivdd_h]}] %.2f] | [f [expr {-1e9*[get $m ivdd_l]}] %.2f] | [f [expr {-1e12*[get $m iref_h]}] %.2f] | [f [expr {-1e12*[get $m iref_l]}] %.2f] |\n"
        }
    }}
    report rcv $t; state
}
# the reduced-swing level a cell gives (X 5 ns into evaluate)
proc get_level {cell c n} { global R; return $R(clamp,$cell,$c,$n,lo,x_5n) }

# ---------------------------------------------------------------- inverter
# ssd(v)_inv_rs_1 driven by the ssd_and2_1 level: delays (A 50 % -> Y 50 % of
# Y's own 5-ns level) and static current with A high / low.
proc step_inv {} {
    global OUT R
    set dirs {}
    foreach cell {ssd_inv_rs_1 ssdv_inv_rs_1} { foreach c {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {
        set va [get_level ssd_and2_1 $c 0]; set yth [expr {$R(clamp,$cell,$c,0,lo,x_5n)/2}]
        lappend dirs [rcv_deck $OUT/inv/$cell.$c [sz $cell] $c 0 $va $cell $yth]
        set VA($cell.$c) $va
    }}
    set res [runall [lsort -unique $dirs]]
    set t "n=0 (V_REF 1.8 V), Y load 5 fF, A = 0 -> ssd_and2_1 X level (5 ns value, step 2) with a 62.5 ps ramp, held 500 ns each way.\n\n"
    append t "| cell | corner | A high (V) | A->Y fall (ps) | A->Y rise (ps) | I(VPWR) A high (nA) | I(VPWR) A=0 (nA) |\n|---|---|---|---|---|---|---|\n"
    foreach d [lsort -unique $dirs] {
        lassign [split [file tail $d] .] cell c
        set m [dict get $res $d]
        append t "| $cell | $c | [f $VA($cell.$c)] | [ps [get $m dr]] | [ps [get $m df]] | [f [expr {-1e9*[get $m ivdd_h]}] %.2f] | [f [expr {-1e9*[get $m ivdd_l]}] %.2f] |\n"
    }
    report inv $t
}

# ---------------------------------------------------------------- keeper / Vmin
# lowest input high at which every 11 cycle evaluates (X > 50 % of the cell's
# own level within the 5-ns evaluate) and 0-vectors stay < 0.3 V; 10 ns period.
proc step_vmin {} {
    global OUT R FCELLS
    set dirs {}
    foreach cell $FCELLS { foreach c {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {
        set vth [expr {[string match dom* $cell] ? 0.9 : [get_level $cell $c 0]/2}]
        for {set v 60} {$v <= 140} {incr v 5} {
            set vin [format %.2f [expr {$v/100.}]]
            lappend dirs [and2_deck $OUT/vmin/$cell.$c.$vin $cell [sz $cell] $c 0 10n $vin $vth {00 11 10 11}]
        }
    }}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(.*_1v80)\.([0-9.]+)$} [file tail $d] - key vin
        set m [dict get $res $d]
        set ok [expr {[string is double -strict [get $m d_1]] && [string is double -strict [get $m d_3]] && [get $m xmax_2 1] < 0.3}]
        if {$ok && (![info exists V($key)] || $vin < $V($key))} { set V($key) $vin }
    }
    set t "n=0, 10 ns period, 5 fF load, 62.5 ps ramps; inputs swept 0.60..1.40 V in 50 mV steps.  margin = the driving stage's own X level (5 ns) - lowest passing input.\n\n"
    append t "| cell | corner | lowest passing input high (V) | own X level (V) | margin (V) |\n|---|---|---|---|---|\n"
    foreach cell $FCELLS { foreach c {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {
        set lv [expr {[string match dom* $cell] ? 1.8 : [get_level $cell $c 0]}]
        set vm [expr {[info exists V($cell.$c)] ? $V($cell.$c) : "none"}]
        set R(vmin,$cell,$c) $vm
        append t "| $cell | $c | [expr {$vm eq "none" ? "> 1.40" : $vm}] | [f $lv] | [expr {$vm eq "none" ? "--" : [f [expr {$lv-$vm}] %.2f]}] |\n"
    }}
    report vmin $t; state
}

# ---------------------------------------------------------------- 5. energy
# 10 ns period, the same vector every cycle, inputs at the cell's own level;
# energy of cycle 3 (steady state) from VPWR and from the V_REF source.
proc step_energy {} {
    global OUT R FCELLS VDD
    set dirs {}
    foreach cell $FCELLS { foreach c {tt_025C_1v80 ss_100C_1v80} { foreach n {0 1} { foreach vec {11 01} {
        if {$n == 1 && ![hasref $cell]} continue
        set vin [expr {max(0.05,[vin_of $cell $c $n])}]
        lappend dirs [and2_deck $OUT/energy/$cell.$c.n$n.$vec $cell [sz $cell] $c $n 10n $vin [expr {$vin/2}] [list $vec $vec $vec $vec]]
        set VIN($cell.$c.n$n.$vec) $vin
    }}}}
    set res [runall $dirs]
    set t "10 ns period (5 ns precharge / 5 ns evaluate), X load 5 fF, 62.5 ps ramps, inputs RZ at the cell type's own level (dom 1.8 V); energy of the 3rd cycle.\n"
    append t "E = -V * integral(I) over the cycle, from VPWR (1.8 V) and from the V_REF source (n=0: a separate 1.8 V source).  Input drivers and CLK driver energy not included.\n\n"
    append t "| cell | corner | n | vector AB | VIN (V) | X end of eval (V) | E VPWR (fJ) | E V_REF (fJ) | total (fJ) |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        set id [file tail $d]; lassign [split $id .] cell c n vec
        set m [dict get $res $d]; set nn [string range $n 1 end]
        set ev [expr {-$VDD*1e15*[get $m evdd_2 0]}]
        set er [expr {[hasref $cell] ? -[vref $c $nn]*1e15*[get $m evref_2 0] : 0}]
        set R(energy,$id) [list $ev $er]
        append t "| $cell | $c | $nn | $vec | [f $VIN($id)] | [f [get $m x_2]] | [f $ev %.2f] | [f $er %.3f] | [f [expr {$ev+$er}] %.2f] |\n"
    }
    report energy $t; state
}

# ---------------------------------------------------------------- swing bands
# low end = lowest 5-ns level, high end = highest 1-us level (either V_REF kind)
proc step_bands {} {
    global R
    set t "Low = lowest level 5 ns into the phase; high = highest level after 1 us; V_REF n=1 from both bleed cases.  Inputs 1.8 V, 5 fF.\n\n"
    append t "| cell | node | n | tt_025C + ss_100C | all 5 corners (+ff_n40C, ss_n40C, ff_100C) |\n|---|---|---|---|---|\n"
    foreach cell {ssd_and2_1 ssdv_and2_1 ssd_inv_rs_1 ssdv_inv_rs_1 rjb_and2_1} {
        foreach {node q} {PRE pre X x} {
            if {$node eq "PRE" && ([string match rjb* $cell] || [string match *inv* $cell])} continue
            foreach n {0 1} {
                set row "| $cell | [expr {[string match *inv* $cell] ? "Y" : $node}] | $n |"
                foreach cs {{tt_025C_1v80 ss_100C_1v80} {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80 ff_100C_1v80}} {
                    set lo 9; set hi -9
                    foreach c $cs { foreach k {lo hi} {
                        set lo [expr {min($lo, $R(clamp,$cell,$c,$n,$k,${q}_5n))}]
                        set hi [expr {max($hi, $R(clamp,$cell,$c,$n,$k,${q}_1u))}]
                    }}
                    append row " [f $lo] .. [f $hi] |"
                }
                append t $row\n
            }
        }
    }
    report bands $t
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { foreach s $STEPS { step_$s } }
