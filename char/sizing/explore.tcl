# Size exploration behind the recommendations (reports/sizing.md, "sweeps").
#   usage: tclsh char/sizing/explore.tcl WHAT     (WHAT = a proc ex_WHAT below)
# Needs `tclsh char/sizing/sizing.tcl rec vref clamp` first (V_REF and clamp levels).
set WHAT [lindex $argv 0]; set argv {rec}
source [file join [file dirname [info script]] sizing.tcl]
set OUT $BUILD/explore/$WHAT
file mkdir $OUT

# AND2 variants: {00 11 10 11}, 10 ns, inputs VIN; PRE after a discharge
# (cycle 2 start), X 5 ns into evaluate, delay CLK -> X = 0.5 V, hold of the
# 10 cycle.  VARS = {name overrides ...}
proc and2_sweep {cell vars corners ns vins {T 10n}} {
    global OUT
    set dirs {}
    foreach {nm o} $vars { foreach c $corners { foreach n $ns { foreach vin $vins {
        lappend dirs [and2_deck $OUT/$cell.$nm.$c.n$n.$vin $cell $o $c $n $T $vin 0.5 {00 11 10 11}]
    }}}}
    set res [runall $dirs]
    set t "| cell | variant | corner | n | VIN | PRE@CLKrise (V) | X@5ns (V) | CLK->X=0.5V (ps) | PRE min in 10 (V) | E_VPWR/cycle 11 (fJ) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        regexp {^([^.]+)\.(.*)\.(\w+_1v80)\.n(\d)\.([0-9.]+)$} [file tail $d] - cell nm c n vin
        set m [dict get $res $d]
        append t "| $cell | $nm | $c | $n | $vin | [f [get $m pre_2]] | [f [get $m x_1]] | [ps [get $m d_3]] | [f [get $m premin_2]] | [f [expr {-1.8e15*[get $m evdd_3 0]}] %.1f] |\n"
    }
    return $t
}
proc ex_ssd {} {
    set v {cur {}  p12 {MPC {w 1.2} MPI {w 1.2}}  p12n2 {MPC {w 1.2} MPI {w 1.2} MNL1 {w 1.3} MNL2 {w 1.3}}
           p12lvt {MPC {w 1.2} MPI {w 1.2 l 0.35 model sky130_fd_pr__pfet_01v8_lvt}}
           p12n2lvt {MPC {w 1.2} MPI {w 1.2 l 0.35 model sky130_fd_pr__pfet_01v8_lvt} MNL1 {w 1.3} MNL2 {w 1.3}}}
    report ex_ssd [and2_sweep ssd_and2_1 $v {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {0 1} {1.0}]
}
proc ex_ssdv {} {
    set v {cur {}  p10 {MPC {w 1.0} MPI {w 1.0}}  p10n2 {MPC {w 1.0} MPI {w 1.0} MNL1 {w 1.3} MNL2 {w 1.3}}
           p10lvt {MPC {w 1.0} MPI {w 1.0 l 0.35 model sky130_fd_pr__pfet_01v8_lvt}}}
    report ex_ssdv [and2_sweep ssdv_and2_1 $v {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {0 1} {1.0}]
}

# keeper: lowest input high that still evaluates (X > 0.5 V within the 5 ns
# evaluate, every 11 cycle) per keeper L, and the hold at ff_100C, 1 MHz.
set KL {0.15 0.25 0.35 0.5 0.75 1.0}
proc vmin_table {base cells corners ns} {
    global OUT KL
    set dirs {}
    foreach cell $cells { foreach L $KL { foreach c $corners { foreach n $ns {
        for {set v 40} {$v <= 180} {incr v 5} {
            set o [dict get $base $cell]; dict set o MPK l $L
            set vin [format %.2f [expr {$v/100.}]]
            lappend dirs [and2_deck $OUT/$cell.$L.$c.n$n.$vin $cell $o $c $n 10n $vin 0.5 {00 11 10 11}]
        }
    }}}}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(.*\.n\d)\.([0-9.]+)$} [file tail $d] - key vin
        set m [dict get $res $d]
        set ok [expr {[string is double -strict [get $m d_1]] && [string is double -strict [get $m d_3]] && [get $m x_1 0] > 0.5 && [get $m xmax_2 1] < 0.3}]
        if {$ok && (![info exists V($key)] || $vin < $V($key))} { set V($key) $vin }
    }
    set t "| cell | keeper L (um) |"; foreach c $corners { foreach n $ns { append t " $c n=$n |" } }
    append t "\n|---|---|[string repeat ---| [expr {[llength $corners]*[llength $ns]}]]\n"
    foreach cell $cells { foreach L $KL {
        append t "| $cell | $L |"
        foreach c $corners { foreach n $ns {
            set k $cell.$L.$c.n$n
            append t " [expr {[info exists V($k)] ? $V($k) : "none"}] |"
        }}
        append t \n
    }}
    return $t
}
proc hold_table {base cells corners ns vin} {
    global OUT KL
    set dirs {}
    foreach cell $cells { foreach L $KL { foreach c $corners { foreach n $ns {
        set o [dict get $base $cell]; dict set o MPK l $L
        lappend dirs [and2_deck $OUT/h.$cell.$L.$c.n$n $cell $o $c $n 1u $vin 0.5 {00 11 10 01 00}]
    }}}}
    set res [runall $dirs]
    set t "| cell | keeper L | corner | n | PRE start (V) | PRE min over 10/01/00 (V) | X max over 0-vectors (V) |\n|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        regexp {^h\.(.*?)\.([0-9.]+)\.(\w+_1v80)\.n(\d)$} [file tail $d] - cell L c n
        set m [dict get $res $d]
        set pm [expr {min([get $m premin_2],[get $m premin_3],[get $m premin_4])}]
        set xm [expr {max([get $m xmax_2],[get $m xmax_3],[get $m xmax_4])}]
        append t "| $cell | $L | $c | $n | [f [get $m pre_2]] | [f $pm] | [f $xm] |\n"
    }
    return $t
}
set KBASE {rjb_and2_1 {} dom_and2_1 {} ssd_and2_1 {MPC {w 1.2} MPI {w 1.2}} ssdv_and2_1 {MPC {w 1.0} MPI {w 1.0}}}
proc ex_keeper {} {
    global KBASE
    report ex_keeper_vmin [vmin_table $KBASE {rjb_and2_1 ssd_and2_1 ssdv_and2_1 dom_and2_1} {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {0 1}]
}
proc ex_hold {} {
    global KBASE
    report ex_keeper_hold [hold_table $KBASE {rjb_and2_1 ssd_and2_1 ssdv_and2_1 dom_and2_1} {ff_100C_1v80 ss_100C_1v80 tt_025C_1v80} {0} 1.3]
}
# n=1 rescue attempt: precharge and inverter pFETs as pfet_01v8_lvt (L >= 0.35)
proc ex_n1 {} {
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set v [list lvtI [list MPC {w 1.2} MPI [list w 1.2 l 0.35 model $lvt]] \
                lvtCI [list MPC [list w 1.2 l 0.35 model $lvt] MPI [list w 1.2 l 0.35 model $lvt]]]
    report ex_n1 [and2_sweep ssd_and2_1 $v {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {1} {0.6 0.8 1.8}]
}
# MPC x MPI width grid, n=0, inputs 1.1 V
proc ex_grid {} {
    foreach cell {ssd_and2_1 ssdv_and2_1} {
        set v {}
        foreach c {0.42 0.65 0.84 1.0 1.2} { foreach i {0.65 0.84 1.0 1.2} {
            if {$cell eq "ssdv_and2_1" && ($c > 1.0 || $i > 1.0)} continue
            lappend v C${c}_I$i [list MPC [list w $c] MPI [list w $i]]
        }}
        report ex_grid_$cell [and2_sweep $cell $v {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {0} {1.1}]
    }
}
# candidates: clamp nFETs as two 0.65 fingers (w 1.3) or one
proc ex_cand {} {
    report ex_cand_ssd [and2_sweep ssd_and2_1 {R1 {MPC {w 0.42} MPI {w 1.0}} R2 {MPI {w 1.0} MNL1 {w 1.3}} R3 {MPI {w 1.0} MNL1 {w 1.3} MNL2 {w 1.3}}} {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {0} {1.1}]
    report ex_cand_ssdv [and2_sweep ssdv_and2_1 {V1 {MPI {w 1.0}} V2 {MPC {w 1.0} MPI {w 1.0} MNL1 {w 1.3} MNL2 {w 1.3}}} {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {0} {1.1}]
}
# receiver variants: lowest passing A high, delays and static current at 1.10 V
proc ex_rcv {} {
    global OUT
    set base {MNL {m 2} MPI {w 1.2}}
    set vars [list r0 {} r1 $base]
    foreach L {0.35 0.25 0.15} { lappend vars r1_L$L [dict merge $base [list MP1 [list l $L] MP2 [list l $L]]] }
    lappend vars r5 {MNL {m 2}} r6 {MNL {m 2} MPI {w 0.84}} r7 {MNL {m 2} MPI {w 1.2 model sky130_fd_pr__pfet_01v8_hvt}}
    lappend vars r8 {MNL {m 2} MPI {w 1.2} MNI {w 0.65}}
    set dirs {}
    foreach {nm o} $vars { foreach c {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80} {
        foreach va {0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.30 1.80} {
            lappend dirs [rcv_deck $OUT/$nm.$c.$va $o $c 0 $va]
        }
    }}
    set res [runall $dirs]
    foreach d $dirs {
        regexp {^(.*_1v80)\.([0-9.]+)$} [file tail $d] - key va
        set key [regsub {_L0\.} $key {_L0}]
        if {[rcv_ok [dict get $res $d]] && (![info exists V($key)] || $va < $V($key))} { set V($key) $va }
    }
    set t "| variant | corner | lowest A high (V) | rise @1.10 (ps) | fall @1.10 (ps) | I(VPWR) A=1.10 (nA) | I(VPWR) A=0 (nA) |\n|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        if {![string match *.1.10 $d]} continue
        regexp {^(.*_1v80)\.([0-9.]+)$} [file tail $d] - key va
        set key [regsub {_L0\.} $key {_L0}]
        set m [dict get $res $d]
        append t "| $key | [expr {[info exists V($key)] ? $V($key) : "none"}] | [ps [get $m dr]] | [ps [get $m df]] | [f [expr {-1e9*[get $m ivdd_h]}] %.2f] | [f [expr {-1e9*[get $m ivdd_l]}] %.2f] |\n"
    }
    report ex_rcv $t
}
proc ex_rjb {} {
    report ex_rjb [and2_sweep rjb_and2_1 {K1 {MPK {l 1.0}} K1m2 {MPK {l 1.0} MNL1 {m 2}} K1m2p {MPK {l 1.0} MNL1 {m 2} MPI {w 1.0}} K075m2 {MPK {l 0.75} MNL1 {m 2}}} {tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80} {0} {1.0 1.1}]
}
# reordered inverter: standard vs hvt MPI (leakage with a reduced-swing input)
proc ex_inv {} {
    global OUT
    set dirs {}
    foreach {nm o} [list std {MNL {m 2} MPI {w 1.0}} hvt10 [list MNL {m 2} MPI [list w 1.0 model $::HVT]] hvt12 [list MNL {m 2} MPI [list w 1.2 model $::HVT]]] {
        foreach c {tt_025C_1v80 ss_100C_1v80 ff_100C_1v80 ss_n40C_1v80} {
            lappend dirs [rcv_deck $OUT/$nm.$c $o $c 0 [get_level ssd_and2_1 $c 0] ssd_inv_rs_1 0.55]
        }
    }
    set res [runall $dirs]
    set t "| variant | corner | A->Y fall (ps) | A->Y rise (ps) | I(VPWR) A high (nA) | I(VPWR) A=0 (nA) |\n|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] nm c; set m [dict get $res $d]
        append t "| $nm | $c | [ps [get $m dr]] | [ps [get $m df]] | [f [expr {-1e9*[get $m ivdd_h]}] %.2f] | [f [expr {-1e9*[get $m ivdd_l]}] %.2f] |\n"
    }
    report ex_inv $t
}
# n=1 with the highest V_REF (only clamp-gate leakage on it), recommended sizes
proc ex_n1hi {} {
    global OUT R VECS
    set dirs {}
    foreach cell {ssd_and2_1 ssdv_and2_1 rjb_and2_1} { foreach c {tt_025C_1v80 ss_100C_1v80} {
        set vin $R(clamp,$cell,$c,1,hi,x_5n)
        lappend dirs [and2_deck $OUT/$cell.$c $cell [sz $cell] $c 1 10n $vin [expr {$vin/2}] {} hi]
        set V($cell.$c) $vin
    }}
    set res [runall $dirs]
    set t "| cell | corner | V_REF (V) | VIN (V) | pass | delay (ps) |\n|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell c
        lassign [judge [dict get $res $d] $VECS [expr {$V($cell.$c)/2}]] ok dl
        append t "| $cell | $c | [f [vref $c 1 hi]] | [f $V($cell.$c)] | [expr {$ok ? "yes" : "NO"}] | [ps $dl] |\n"
    }
    report ex_n1hi $t
}
ex_$WHAT
