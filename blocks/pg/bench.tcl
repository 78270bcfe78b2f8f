# ngspice bench of the power-gated block (blocks/pg) on its extraction with
# parasitics: products computed, saved into the retention flip-flops, the
# domain put to sleep until its switched rail has collapsed, woken, restored.
#
#   tclsh blocks/pg/bench.tcl BLOCKDIR CORNER PROGRAM OUTDIR
#     BLOCKDIR  the block flow's folder (pg_braun.pex.spice, pg.tcl)
#     PROGRAM   quick    one retention cycle: 225 saved, 0 computed after wake
#               full     three: 225, 0 and 135 (a = 9) saved, followed by 0,
#                        135 and 30
#               swap     quick on the netlist with SAVE and RESTORE swapped on
#                        every rdfrtp_1 (the planted fault; must fail)
#   writes OUTDIR/result.tcl; one line per failing check; exit 1 on a failure.
#
# Supplies: VPWRA (the always-on supply, 1.80 V) is the block's only supply;
# the rows' VPWR (the switched rail) is fed by the headers alone and is
# observed, never driven.  CLK, RESET_B, a, b, SLEEP, SAVE, RESTORE: ideal
# sources, 100 ps edges; 5 fF on every q.
#
# The sequence (one retention cycle, X saved, Y computed after):
#   cycles of PERIOD (CLK low the first half: precharge; high the second:
#   evaluate); the registers take the product at the fall of CLK.  X is
#   evaluated, taken at the next CLK fall, precharged, evaluated again; CLK
#   then stays high (the flops' clock low, as rdfrtp_1 wants from SAVE to
#   RESTORE) and the block idles IDLE (awake leakage measured);
#   q = X is checked; SAVE pulse (5 ns); SLEEP rises (headers off, bleeders
#   on, outputs isolated), the operands change to Y; sleep for 2 us (the
#   switched rail must fall below 0.1 V; the isolated q must stay <= 0.1
#   VDD);
#   SLEEP falls; after WAKE (50 ns) two clock cycles: the first precharges
#   (the flops take the woken logic's don't-care value, 225), the second
#   takes Y: q = Y is checked (Y != X); RESTORE pulse (5 ns); q = X is
#   checked (it can only come from the balloon); the next CLK fall takes Y
#   again: q = Y is checked.
namespace eval pgb {
    variable EDGE 0.1     ;# ns
    variable CL 5         ;# fF per output
    variable P 100.0      ;# ns, the clock period (10 MHz: the Braun quick bench's)
    variable IDLE 400.0   ;# ns awake and idle before each save
    variable PULSE 5.0    ;# ns SAVE / RESTORE pulses
    variable WAKE 50.0    ;# ns from SLEEP falling to the precharge pulse
    variable OPTS "trtol=1 klu"
    # rdfrtp_1's stated limit on its SAVE edge: 0.2 ns 0-100 % (a ramp),
    # 0.16 ns 10-90 % (schematics/rdfrtp_1.spice)
    variable SAVE_TR 0.16
}
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. checks simlib.tcl]

proc pgb::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc pgb::val {log n} {
    if {[regexp -line "^$n\\s*=\\s*(\\S+)" $log -> v] && [string is double -strict $v]} { return $v }
    return ""
}
# the sleep time: the bleeders pull the switched rail below 0.1 V within
# tens of ns (the bench checks it); 2 us leaves the rail at 0 long enough to
# measure the sleep current and for every gated node to lose its state
proc pgb::sleep_t {corner} { return 2000.0 }

# the extraction made ready: the tie cell's poly resistors become 10 ohm;
# with swap, SAVE and RESTORE trade places on every rdfrtp_1 instance
proc pgb::netlist {txt swap} {
    regsub -all {\n\+} $txt { } txt
    set ports [dict create]
    foreach {- name plist} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $txt] {
        dict set ports $name [regexp -all -inline {\S+} $plist]
    }
    foreach c {pg_braun rdfrtp_1} { if {![dict exists $ports $c]} { sim::die "pg bench: no .subckt $c in the extraction" 2 } }
    set rp [dict get $ports rdfrtp_1]
    set is [lsearch -exact $rp SAVE]; set ir [lsearch -exact $rp RESTORE]
    if {$is < 0 || $ir < 0} { sim::die "pg bench: rdfrtp_1 has no SAVE / RESTORE pin" 2 }
    set out {}; set nswap 0; set savenet ""; set intop 0
    foreach line [split $txt \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> nm]} { set intop [expr {$nm eq "pg_braun"}] }
        if {$intop && [regexp -nocase {^\.ends} $line] && $savenet ne ""} {
            # the SAVE net at the flops, observed (a voltage probe draws nothing)
            lappend out "Eprobe_save probe_save 0 $savenet 0 1"
        }
        if {[regexp {^[Xx]\S*\s.*\srdfrtp_1\s*$} $line]} {
            set savenet [lindex [regexp -all -inline {\S+} $line] [expr {$is+1}]]
        }
        if {[regexp {^[Xx](\S*)\s+(.*)\s+sky130_fd_pr__res_generic_po\M} $line -> n nodes]} {
            set line "R$n $nodes 10"
        } elseif {$swap && [regexp {^[Xx]\S*\s.*\srdfrtp_1\s*$} $line]} {
            set w [regexp -all -inline {\S+} $line]
            set s [lindex $w [expr {$is+1}]]; set r [lindex $w [expr {$ir+1}]]
            lset w [expr {$is+1}] $r; lset w [expr {$ir+1}] $s
            set line [join $w]; incr nswap
        }
        lappend out $line
    }
    if {$swap && !$nswap} { sim::die "pg bench: no rdfrtp_1 instance to swap" 2 }
    return [list [join $out \n] [dict get $ports pg_braun]]
}

# levels -> PWL points with EDGE ramps; levels: list of {t v} (t ns, v V),
# the first at t = 0
proc pgb::pwl {levels} {
    variable EDGE
    set pts {}; set last ""
    foreach {t v} [concat {*}$levels] {
        if {$last eq ""} { lappend pts 0 $v; set last $v; continue }
        if {$v == $last} continue
        lappend pts [format %.4f $t] $last [format %.4f [expr {$t + $EDGE}]] $v
        set last $v
    }
    return "PWL([join [lmap {t v} $pts {format %sn\ %s $t $v}] { }])"
}

proc pgb::program {prog} {
    switch -- $prog {
        quick - swap { return {{15 15 0 15}} }
        full { return {{15 15 0 15} {0 15 9 15} {9 15 2 15}} }
        default { sim::die "pg bench: unknown program '$prog' (quick, full, swap)" 2 }
    }
}

proc pgb::deck {blockdir corner prog work} {
    variable EDGE; variable CL; variable P; variable IDLE; variable PULSE; variable WAKE; variable OPTS
    lassign [sim::corner $corner] proc temp vdd
    set f $blockdir/pg_braun.pex.spice
    if {![file exists $f]} { sim::die "pg bench: no extraction $f (run blocks/pg/run.sh pex)" 2 }
    lassign [netlist [slurp $f] [expr {$prog eq "swap"}]] txt pins
    file mkdir $work
    set fh [open $work/block.spice w]; puts -nonewline $fh $txt; close $fh
    set TS [sleep_t $corner]
    # timeline
    set clk {{0 0}}; set rst {{0 0} {20 1}}
    set sleep {{0 0}}; set save {{0 0}}; set restore {{0 0}}
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { set in($x$k) {} } }
    proc setops {t a b} {
        upvar in in vdd vdd
        for {set k 0} {$k < 4} {incr k} {
            lappend in(a$k) [list $t [expr {(($a >> $k) & 1) ? $vdd : 0}]]
            lappend in(b$k) [list $t [expr {(($b >> $k) & 1) ? $vdd : 0}]]
        }
    }
    set checks {}    ;# {kind name ...}
    set t 0.0
    set ops [program $prog]
    setops 0 {*}[lrange [lindex $ops 0] 0 1]
    set n 0
    foreach op $ops {
        lassign $op xa xb ya yb
        set X [expr {$xa*$xb}]; set Y [expr {$ya*$yb}]
        if {$X == $Y} { sim::die "pg bench: program $prog saves $X and computes $Y after wake: they must differ" 2 }
        # X: evaluate (t + P/2), taken at t + P, precharge, evaluate, hold CLK high
        if {$t > 0} { setops [expr {$t + 0.3}] $xa $xb; lappend clk [list $t 0] }
        lappend clk [list [expr {$t + $P/2}] $vdd] [list [expr {$t + $P}] 0] [list [expr {$t + 1.5*$P}] $vdd]
        set t [expr {$t + 1.5*$P}]
        set ti $t
        set t [expr {$t + $IDLE}]
        lappend checks [list q before$n [expr {$t - 1}] $X]
        lappend checks [list avg idle$n [expr {$ti + $IDLE/2}] $t]
        # save, sleep
        set t1 [expr {$t + 2}]
        lappend save [list $t1 $vdd] [list [expr {$t1 + $PULSE}] 0]
        set tsl [expr {$t1 + $PULSE + 3}]
        lappend sleep [list $tsl $vdd]
        setops [expr {$tsl + 5}] $ya $yb
        set tw [expr {$tsl + $TS}]
        lappend sleep [list $tw 0]
        lappend checks [list integ save$n $t [expr {$tsl}]]
        lappend checks [list slew save$n $t $tsl]
        lappend checks [list rail_min sleep$n $tsl $tw]
        lappend checks [list iso sleep$n [expr {$tsl + 2}] $tw]
        lappend checks [list avg sleep$n [expr {$tw - $TS/4}] $tw]
        # wake
        set tp [expr {$tw + $WAKE}]
        lappend checks [list wake wake$n $tw $tp]
        lappend checks [list integ wake$n $tw $tp]
        # two cycles: the first precharges the domain (the flops take the
        # evaluation of the woken, unprecharged logic: all partial products
        # 1, q = 225 whatever the operands), the second takes Y, a value
        # other than X, so that q = X after RESTORE can only come from the
        # balloon
        lappend clk [list $tp 0] [list [expr {$tp + $P/2}] $vdd] [list [expr {$tp + $P}] 0] [list [expr {$tp + 1.5*$P}] $vdd]
        # RESTORE once the evaluation after the second cycle has settled
        set tr [expr {$tp + 1.5*$P + 20}]
        lappend checks [list q woken$n [expr {$tr - 1}] $Y]
        lappend restore [list $tr $vdd] [list [expr {$tr + $PULSE}] 0]
        lappend checks [list integ restore$n [expr {$tr - 2}] [expr {$tr + $PULSE + 5}]]
        lappend checks [list q restored$n [expr {$tr + $PULSE + 5}] $X]
        # the next fall of CLK takes Y
        set t [expr {$tr + $PULSE + 10}]
        lappend clk [list $t 0] [list [expr {$t + $P/2}] $vdd]
        lappend checks [list q next$n [expr {$t + $P/2 - 1}] $Y]
        set t [expr {$t + $P/2 + 5}]
        incr n
    }
    set tend [expr {$t + 5}]
    set fh [open $work/bench.sp w]
    puts $fh "* pg bench: pg_braun $corner program $prog (sleep $TS ns)"
    puts $fh ".include [sim::models $proc]"
    puts $fh ".include $work/block.spice"
    puts $fh ".temp $temp"
    puts $fh "Vvpwra vpwra 0 $vdd"
    set map [dict create CLK clk RESET_B rst SLEEP sleep SAVE save RESTORE restore VPWRA vpwra VGND 0 VPWR vpwr]
    for {set k 0} {$k < 4} {incr k} { dict set map a\[$k\] a$k; dict set map b\[$k\] b$k }
    for {set k 0} {$k < 8} {incr k} { dict set map q\[$k\] q$k }
    set conns {}
    foreach p $pins {
        if {![dict exists $map $p]} { sim::die "pg bench: unexpected pin $p of pg_braun" 2 }
        lappend conns [dict get $map $p]
    }
    puts $fh "Xdut [join $conns] pg_braun"
    for {set k 0} {$k < 8} {incr k} { puts $fh "Cq$k q$k 0 ${CL}f" }
    puts $fh "Vclk clk 0 [pwl $clk]"
    puts $fh "Vrst rst 0 [pwl [lmap l $rst {list [lindex $l 0] [expr {[lindex $l 1] * $vdd}]}]]"
    puts $fh "Vsleep sleep 0 [pwl $sleep]"
    puts $fh "Vsave save 0 [pwl $save]"
    puts $fh "Vrestore restore 0 [pwl $restore]"
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { puts $fh "V$x$k $x$k 0 [pwl $in($x$k)]" } }
    puts $fh ".options $OPTS"
    # time steps: truncation-error control (trtol 1, as the Braun bench) with
    # at most 2 ns (the Braun bench's bound), through sleep too
    puts $fh ".tran 2n [format %.1f $tend]n"
    puts $fh ".control"
    puts $fh "save v(vpwr) i(vvpwra) v(xdut.probe_save) [join [lmap k {0 1 2 3 4 5 6 7} {set k q$k}]]"
    puts $fh "run"
    set meas {}
    foreach c $checks {
        lassign $c kind name t0 t1
        set f0 [format %.4fn $t0]; set f1 [format %.4fn $t1]
        switch -- $kind {
            q { for {set k 0} {$k < 8} {incr k} { puts $fh "meas tran ${name}_q$k FIND v(q$k) AT=$f0" } }
            avg - integ { puts $fh "meas tran ${name}_i INTEG i(vvpwra) FROM=$f0 TO=$f1" }
            rail_min { puts $fh "meas tran ${name}_vmin MIN v(vpwr) FROM=$f0 TO=$f1" }
            slew {
                puts $fh "meas tran ${name}_tr TRIG v(xdut.probe_save) VAL=[expr {0.1*$vdd}] RISE=1 TD=$f0 TARG v(xdut.probe_save) VAL=[expr {0.9*$vdd}] RISE=1 TD=$f0"
            }
            iso { for {set k 0} {$k < 8} {incr k} { puts $fh "meas tran ${name}_iso$k MAX v(q$k) FROM=$f0 TO=$f1" } }
            wake {
                puts $fh "meas tran ${name}_v0 FIND v(vpwr) AT=$f0"
                puts $fh "meas tran ${name}_v1 FIND v(vpwr) AT=$f1"
                puts $fh "meas tran ${name}_t95 WHEN v(vpwr)=[expr {0.95*$vdd}] RISE=1 FROM=$f0"
                puts $fh "meas tran ${name}_ipk MIN i(vvpwra) FROM=$f0 TO=$f1"
            }
        }
    }
    puts $fh ".endc\n.end"
    close $fh
    # the solver's charge tolerance: the models' spiceinit sets 1e-16 C (the
    # cells' sign-off); the report's runs (full) keep it, for the nA
    # leakage figures.  make test's runs (quick, swap) take ngspice's
    # default, 1e-14 C: on this block at tt the same q samples, the rail at
    # 7.1 instead of 7.8 uV, the SAVE edge 0.135 instead of 0.125 ns (the
    # check's limit 0.16 ns), in a quarter of the time (126 s instead of
    # 475 s); the awake idle current (83 instead of 46 nA) is not a check.
    set init [string trim [slurp $::env(NW_BUILD)/models/spiceinit]]
    if {$prog ne "full"} { set init [join [lsearch -all -inline -not -regexp [split $init \n] {chgtol}] \n] }
    set fo [open $work/.spiceinit w]
    puts $fo "$init\nset num_threads=1"
    close $fo
    return [dict create file $work/bench.sp corner $corner prog $prog vdd $vdd checks $checks sleep_ns $TS period $P]
}

proc pgb::results {job} {
    set log [slurp [dict get $job file].log]
    set vdd [dict get $job vdd]
    set fails {}; set fig [dict create]
    foreach c [dict get $job checks] {
        lassign $c kind name t0 t1
        switch -- $kind {
            q {
                set got 0; set bad {}
                for {set k 0} {$k < 8} {incr k} {
                    set v [val $log ${name}_q$k]
                    set e [expr {($t1 >> $k) & 1}]
                    if {$v eq "" || ($e ? $v < 0.9*$vdd : $v > 0.1*$vdd)} { lappend bad "q$k=[expr {$v eq "" ? "?" : [format %.3f $v]}]" }
                    if {$v ne "" && $v > $vdd/2} { set got [expr {$got | (1 << $k)}] }
                }
                dict set fig $name $got
                if {[llength $bad]} { lappend fails "$name: q = $got, expected $t1 ([join $bad {, }] V)" }
            }
            avg - integ {
                set q [val $log ${name}_i]
                if {$q eq ""} { lappend fails "$name: no measurement"; continue }
                if {$kind eq "avg"} {
                    dict set fig ${name}_na [expr {-$q / (($t1 - $t0) * 1e-9) * 1e9}]
                } else {
                    dict set fig ${name}_fj [expr {-$q * $vdd * 1e15}]
                }
            }
            slew {
                variable SAVE_TR
                set v [val $log ${name}_tr]
                dict set fig ${name}_tr_ns [expr {$v eq "" ? "" : $v * 1e9}]
                if {$v eq "" || $v * 1e9 > $SAVE_TR} { lappend fails "$name: SAVE at the flops rises in [expr {$v eq "" ? "?" : [format %.3f [expr {$v*1e9}]]}] ns (10-90 %), rdfrtp_1 wants <= $SAVE_TR ns" }
            }
            rail_min {
                set v [val $log ${name}_vmin]
                dict set fig ${name}_vmin $v
                if {$v eq "" || $v > 0.1} { lappend fails "$name: the switched rail fell only to [expr {$v eq "" ? "?" : [format %.3f $v]}] V (must be < 0.1 V)" }
            }
            iso {
                set mx 0
                for {set k 0} {$k < 8} {incr k} {
                    set v [val $log ${name}_iso$k]
                    if {$v eq ""} { set mx ?; break }
                    set mx [expr {max($mx, $v)}]
                }
                dict set fig ${name}_qmax $mx
                if {$mx eq "?" || $mx > 0.1*$vdd} { lappend fails "$name: an isolated output rose to $mx V during sleep (limit [format %.2f [expr {0.1*$vdd}]])" }
            }
            wake {
                foreach m {v0 v1 t95 ipk} { dict set fig ${name}_$m [val $log ${name}_$m] }
                set t95 [dict get $fig ${name}_t95]
                if {$t95 eq ""} { lappend fails "$name: the switched rail did not reach 0.95 VDD within [format %.0f [expr {$t1 - $t0}]] ns" } else {
                    dict set fig ${name}_t95 [expr {$t95 * 1e9 - $t0}]
                }
            }
        }
    }
    return [dict create fails $fails fig $fig]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv blockdir corner prog out
    if {$out eq ""} { sim::die "usage: tclsh blocks/pg/bench.tcl BLOCKDIR CORNER quick|full|swap OUTDIR" 2 }
    pgb::program $prog
    file delete -force $out
    set job [pgb::deck [file normalize $blockdir] $corner $prog [file normalize $out]]
    set t0 [clock milliseconds]
    if {[catch {exec env OMP_NUM_THREADS=1 $::env(NW_ROOT)/checks/ngspice.sh [dict get $job file]} msg]} {
        if {![file exists [dict get $job file].log]} { sim::die "pg bench: ngspice: $msg" 2 }
    }
    set r [pgb::results $job]
    set fh [open $out/result.tcl w]; puts $fh [dict merge $job $r]; close $fh
    foreach l [dict get $r fails] { puts "pg bench: FAIL $l" }
    set fg [dict get $r fig]
    puts [format "pg bench: pg_braun %s %s: %d failed checks (%.1f s)" $corner $prog [llength [dict get $r fails]] [expr {([clock milliseconds]-$t0)/1000.0}]]
    dict for {k v} $fg { puts "pg bench:   $k $v" }
    exit [expr {[llength [dict get $r fails]] ? 1 : 0}]
}
