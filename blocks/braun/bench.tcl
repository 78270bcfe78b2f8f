# ngspice bench of one Braun block (blocks/braun), as a library (source it)
# and as a command:
#
#   tclsh blocks/braun/bench.tcl STYLE NETKIND CORNER PERIOD_NS PROGRAM OUTDIR
#     NETKIND  sch  the generated subcircuit ($NW_BUILD/blocks/braun_<style>/braun_<style>.sp)
#                   on the cells' hand-written schematics (schematic level)
#              ext  the Magic extraction with parasitics of the routed block
#                   ($NW_BUILD/blocks/braun_<style>/braun_<style>.pex.spice, blocks/braun/pex.tcl)
#              ext-swap  the same with a[1] and a[2] swapped (the damaged copy)
#     PROGRAM  sweep   b = 15, a = 0..15 (the acceptance sweep)
#              quick   b = 15, a = 9, 15, 2, the first from the DC state (make test's short bench)
#              energy  sweep, then a = 1, 2, 4, 8 held (the second cycle of
#                      two) and entered from a = 0
#   prints one line per failing sample and a summary; writes OUTDIR/result.tcl;
#   exits 1 if any product bit is wrong or not at full swing.
#
# The bench (the same for every version):
#   VDD 1.80 V on every supply; each role of instance has its own supply so
#   that its energy is measured apart: logic (partial-product ANDs and adder
#   halves), receivers (ssd_rcv_1), clock (the ssd_clkdly_1 chain), V_REF (the
#   ssd_vref_n0 generators: their VPWR), tie (the conb_1 tie cell), wells
#   (VPB of every cell, the n-wells).
#   CLK, a[3:0], b[3:0]: ideal sources, 100 ps 0-100 % linear edges, 0/1.80 V.
#   One operation = one cycle of PERIOD: CLK falls at the cycle start
#   (precharge; the first cycle starts low), rises at half the period
#   (evaluate); a and b change 0.3 ns into the cycle.  The static block has
#   no clock; its inputs change at the same times.
#   5 fF on every product bit.  Each bit is sampled at the sampling edge, the
#   start of the next CLK fall (the end of the cycle): a 1 must be
#   >= 0.9 VDD, a 0 <= 0.1 VDD.
#   Energy: -VDD x the charge each supply delivers, and for the ideal CLK
#   and data sources what a CMOS driver on a 1.80 V supply would draw: VDD x
#   the net charge the source pushes into the block from the start of each
#   rising edge to the start of the next falling edge (its pull-up on; the
#   ramp source would otherwise take back on the fall what it gave on the
#   rise), over whole cycles.
#   Warm-up: the two cycles before the first measured one (a = 14, 15 before
#   the sweep; a = k twice before a held k).
namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable EDGE 0.1     ;# ns
    variable TDATA 0.3    ;# ns after the cycle start
    variable CL 5         ;# fF per product bit
    variable ROLES {logic rcv clk vref tie}
    # the largest time step, with trtol 1 (timestep control by the local
    # truncation error at its tightest): supply energies within 3 % and the
    # same samples as a 20 ps fixed-step run (a 30 ns schematic-level run);
    # KLU, not ngspice's default solver: 4 x faster on the extracted block
    variable TSTEP 2n
    variable OPTS "trtol=1 klu"
}
source $bench::here/style.tcl
source [file join [braun::root] checks simlib.tcl]

# ops of a program: list of {a b measure-window-name}
proc bench::program {prog} {
    # seq:A,A,...: those values of a (b = 15), the first one a warm-up (a look, not a check)
    if {[regexp {^seq:([\d,]+)$} $prog -> l]} {
        set l [split $l ,]
        set ops [list [list [lindex $l 0] 15 -]]
        foreach a [lrange $l 1 end] { lappend ops [list $a 15 seq] }
        return $ops
    }
    set ops {}
    lappend ops {14 15 -} {15 15 -}
    for {set a 0} {$a < 16} {incr a} { lappend ops [list $a 15 sweep] }
    if {$prog eq "energy"} {
        # single one bit: a = k held (the second of two cycles), then a = 0,
        # then a = k entered from 0
        foreach k {1 2 4 8} {
            lappend ops [list $k 15 -] [list $k 15 held$k] [list 0 15 zero$k] [list $k 15 from0_$k]
        }
    } elseif {$prog eq "quick"} {
        # the short bench of make test: a = 9 (the longest carry ripple), 15,
        # 2, all three checked, the first from the DC state (precharged):
        # each product bit is 1 at least once and 0 at least once; 2 has
        # a[1] != a[2], so the damaged copy fails
        set ops {}
        foreach a {9 15 2} { lappend ops [list $a 15 quick] }
    } elseif {$prog ne "sweep"} { error "unknown program $prog" }
    return $ops
}

# the block netlist for the bench: {include-files top-subckt-name}
proc bench::netlist {style kind work} {
    set B $::env(NW_BUILD)
    set top braun_$style
    set dir [blockdir $style]
    set incs {}
    switch -- $kind {
        sch {
            # the tie cell: its kit netlist is two poly resistors whose model
            # is not in the MOSFET subset; plain 10-ohm resistors stand in
            set fh [open $work/tie.spice w]
            puts $fh "* stand-in for sky130_fd_sc_hd__conb_1 (bench only)\n.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\nR0 VGND LO 10\nR1 HI VPWR 10\n.ends"
            close $fh
            lappend incs $work/tie.spice
            set f $dir/$top.sp
            if {![file exists $f]} { sim::die "no $f (run blocks/braun/gen.tcl)" 2 }
            lappend incs $f
            set plan [read_plan $style]
            set cells [lsort -unique [lmap c [dict get $plan cells] {lindex $c 1}]]
            set kit {}
            foreach c $cells {
                if {$c eq "sky130_fd_sc_hd__conb_1"} continue
                if {[string match sky130_fd_sc_hd__* $c]} { lappend kit $c; continue }
                set s $B/sch/$c.spice
                if {![file exists $s]} { sim::die "no schematic $s (make B=... $s)" 2 }
                lappend incs $s
            }
            if {[llength $kit]} {
                set txt [braun::slurp [braun::kit_spice]]
                set fh [open $work/kit.spice w]
                foreach c $kit {
                    if {![regexp "\n(\\.subckt $c .*?\n\\.ends)" $txt -> s]} { sim::die "no $c in the kit netlist" 2 }
                    puts $fh $s
                }
                close $fh
                lappend incs $work/kit.spice
            }
        }
        ext - ext-swap {
            set f $dir/$top.pex.spice
            if {![file exists $f]} { sim::die "no extracted netlist $f (run the block's extraction)" 2 }
            set txt [pex_for_bench [braun::slurp $f] $top [dict get [braun::style $style] domino]]
            if {$kind eq "ext-swap"} { set txt [braun::swap_a12 $txt $top] }
            set fh [open $work/block.spice w]; puts -nonewline $fh $txt; close $fh
            set incs [list $work/block.spice]
        }
        default { sim::die "unknown netlist kind $kind (sch, ext, ext-swap)" 2 }
    }
    return [list $incs $top]
}

# The Magic extraction (hierarchical, every parasitic capacitance) made ready
# for the bench: the top subcircuit takes the bench's pin order, and each
# instance's VPWR pin goes to the supply of its role (by its cell: ssd_rcv_*
# receivers, ssd_clkdly_1 clock, ssd_vref_* V_REF, the tie cell, all others
# logic); the rails, the n-wells (VPB) and the taps stay on VPWR.  The tie
# cell's two poly resistors (a model outside the MOSFET subset) become
# plain resistors of 10 ohm.
proc bench::pex_for_bench {txt top domino} {
    regsub -all {\n\+} $txt { } txt
    set ports [dict create]
    foreach {- name plist} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $txt] {
        dict set ports $name [regexp -all -inline {\S+} $plist]
    }
    if {![dict exists $ports $top]} { sim::die "no .subckt $top in the extracted netlist" }
    set want {}
    if {$domino} { lappend want CLK }
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { lappend want "$x\[$k\]" } }
    for {set k 0} {$k < 8} {incr k} { lappend want "p\[$k\]" }
    foreach p [concat $want VPWR VGND] {
        if {$p ni [dict get $ports $top]} { sim::die "the extracted $top has no pin $p" }
    }
    set out {}
    set intop 0
    foreach line [split $txt \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> n]} {
            set intop [expr {$n eq $top}]
            if {$intop} { set line ".subckt $top [join $want] VPWR_logic VPWR_rcv VPWR_clk VPWR_vref VPWR_tie VPWR VGND" }
        } elseif {[regexp {^[Xx](\S*)\s+(.*)\s+sky130_fd_pr__res_generic_po\M} $line -> n nodes]} {
            set line "R$n $nodes 10"
        } elseif {$intop && [regexp {^[Xx]} $line]} {
            set w [regexp -all -inline {\S+} $line]
            set cell [lindex $w end]
            if {[dict exists $ports $cell]} {
                set i [lsearch -exact [dict get $ports $cell] VPWR]
                if {$i >= 0} {
                    set role logic
                    if {[string match ssd_rcv_* $cell]} { set role rcv }
                    if {$cell eq "ssd_clkdly_1"} { set role clk }
                    if {[string match ssd_vref_* $cell]} { set role vref }
                    if {$cell eq "sky130_fd_sc_hd__conb_1"} { set role tie }
                    if {[lindex $w [expr {$i+1}]] ne "VPWR"} { sim::die "[lindex $w 0] ($cell): VPWR pin on [lindex $w [expr {$i+1}]], not VPWR" }
                    lset w [expr {$i+1}] VPWR_$role
                    set line [join $w]
                }
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# the block's folder of the block flow (NWB_OUT of blocks/braun/block.cfg)
proc bench::blockdir {style} { return $::env(NW_BUILD)/blocks/braun_$style }

proc bench::read_plan {style} {
    set f [blockdir $style]/plan.tcl
    if {![file exists $f]} { sim::die "no $f (run blocks/braun/gen.tcl)" 2 }
    return [braun::slurp $f]
}

# PWL text, times in ns
proc bench::pwl {pts} { return "PWL([join [lmap {t v} $pts {format "%.4fn %s" $t $v}] { }])" }

# write the deck; returns a job dict
proc bench::deck {style kind corner period prog work} {
    variable EDGE; variable TDATA; variable CL; variable ROLES; variable TSTEP; variable OPTS
    lassign [sim::corner $corner] proc temp vdd
    set work [file normalize $work]
    file mkdir $work
    lassign [netlist $style $kind $work] incs top
    set S [braun::style $style]
    set domino [dict get $S domino]
    set ops [program $prog]
    set P $period
    set n [llength $ops]
    # sources
    set clk [list 0 0]
    for {set c 0} {$c < $n} {incr c} {
        set t [expr {$c*$P}]
        if {$c > 0} { lappend clk $t $vdd [expr {$t+$EDGE}] 0 }
        lappend clk [expr {$t+$P/2.0}] 0 [expr {$t+$P/2.0+$EDGE}] $vdd
    }
    set tend [expr {$n*$P}]
    lappend clk $tend $vdd [expr {$tend+$EDGE}] 0
    foreach x {a b} {
        for {set k 0} {$k < 4} {incr k} {
            set idx [expr {$x eq "a" ? 0 : 1}]
            set v0 [expr {(([lindex $ops 0 $idx] >> $k) & 1) ? $vdd : 0}]
            set pts [list 0 $v0]; set last $v0
            for {set c 1} {$c < $n} {incr c} {
                set v [expr {(([lindex $ops $c $idx] >> $k) & 1) ? $vdd : 0}]
                if {$v != $last} {
                    set t [expr {$c*$P + $TDATA}]
                    lappend pts $t $last [expr {$t+$EDGE}] $v
                    set last $v
                }
            }
            set src($x$k) $pts
        }
    }
    set f $work/bench.sp
    set fh [open $f w]
    puts $fh "* braun bench: $top ($kind) $corner period $P ns program $prog"
    puts $fh ".include [sim::models $proc]"
    foreach i $incs { puts $fh ".include $i" }
    puts $fh ".temp $temp"
    foreach r $ROLES { puts $fh "Vsup_$r vpwr_$r 0 $vdd" }
    puts $fh "Vsup_well vpwr 0 $vdd"
    set pins {}
    if {$domino} { lappend pins clk }
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { lappend pins $x$k } }
    for {set k 0} {$k < 8} {incr k} { lappend pins p$k }
    puts $fh "Xdut [join $pins] [join [lmap r $ROLES {set r vpwr_$r}]] vpwr 0 $top"
    for {set k 0} {$k < 8} {incr k} { puts $fh "Cp$k p$k 0 ${CL}f" }
    if {$domino} { puts $fh "Vclk clk 0 [pwl $clk]" }
    # each driver's "pull-up on" window: from the start of a rise to the
    # start of the next fall (a CMOS driver draws from VDD only then)
    set drvpts [dict create]
    if {$domino} { dict set drvpts clk $clk }
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { dict set drvpts $x$k $src($x$k) } }
    dict for {d pts} $drvpts {
        set mp [list 0 [expr {[lindex $pts 1] > 0 ? 1 : 0}]]
        foreach {t0 v0 t1 v1} [lrange $pts 2 end] {
            # an edge t0 (level v0) -> t1 (level v1)
            set on [expr {$v1 > $v0}]
            lappend mp $t0 [expr {!$on}] [expr {$t0 + 0.001}] $on
        }
        puts $fh "Vm_$d m_$d 0 [pwl $mp]"
    }
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { puts $fh "V$x$k $x$k 0 [pwl $src($x$k)]" } }
    # supplies: their charge is integrated from the saved currents at the
    # simulator's time points (TSTEP is also the largest step)
    set meters {}
    foreach r [concat $ROLES well] { lappend meters $r }
    # the ideal drivers: only the charge each pushes into the block (what a
    # driver on a 1.80 V supply would draw), integrated after the run
    set drv {}
    if {$domino} { lappend drv clk }
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { lappend drv $x$k } }
    puts $fh ".options $OPTS"
    puts $fh ".tran $TSTEP [format %.4f [expr {$tend + 0.2}]]n"
    puts $fh ".control"
    set sv {}
    for {set k 0} {$k < 8} {incr k} { lappend sv p$k }
    foreach r $meters { lappend sv "i(vsup_$r)" }
    foreach d $drv { lappend sv "i(v$d)" "m_$d" }
    puts $fh "save [join $sv]"
    puts $fh "run"
    foreach d $drv { puts $fh "let qp_$d = -i(v$d) * v(m_$d)" }
    # windows: the cycles of each name, summed
    set windows [dict create]
    for {set c 0} {$c < $n} {incr c} {
        set w [lindex $ops $c 2]
        if {$w ne "-"} { dict lappend windows $w $c }
    }
    set meas {}
    dict for {w cs} $windows {
        foreach c $cs {
            set from [format %.4fn [expr {$c*$P}]]; set to [format %.4fn [expr {($c+1)*$P}]]
            foreach r $meters {
                puts $fh "meas tran qs_${r}_$c INTEG i(vsup_$r) FROM=$from TO=$to"
                lappend meas supply qs_${r}_$c - $w $r
            }
            foreach d $drv {
                puts $fh "meas tran qd_${d}_$c INTEG qp_$d FROM=$from TO=$to"
                lappend meas integ qd_${d}_$c - $w [expr {$d eq "clk" ? "clkpin" : "inputs"}]
            }
        }
    }
    set samples {}
    for {set c 0} {$c < $n} {incr c} {
        if {[lindex $ops $c 2] eq "-"} continue
        set t [format %.4fn [expr {($c+1)*$P}]]
        set prod [expr {[lindex $ops $c 0] * [lindex $ops $c 1]}]
        for {set k 0} {$k < 8} {incr k} {
            puts $fh "meas tran s${c}_$k FIND v(p$k) AT=$t"
            lappend samples [list $c $k [expr {($prod >> $k) & 1}]]
        }
    }
    puts $fh ".endc\n.end"
    close $fh
    return [dict create file $f style $style kind $kind corner $corner period $P prog $prog vdd $vdd \
        ops $ops meas $meas samples $samples windows $windows]
}

# run decks (list of job dicts) in parallel, NP at a time
proc bench::run {jobs {np 2}} {
    set list [file join [file dirname [dict get [lindex $jobs 0] file]] .. decks.[pid].txt]
    set fh [open $list w]
    foreach j $jobs {
        set d [file dirname [dict get $j file]]
        # the models' spiceinit, and one thread per ngspice (make -j gives
        # the parallelism)
        set fo [open $d/.spiceinit w]
        puts $fo "[string trim [braun::slurp $::env(NW_BUILD)/models/spiceinit]]\nset num_threads=1"
        close $fo
        puts $fh [dict get $j file]
    }
    close $fh
    exec xargs -P $np -n 1 env OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE $::env(NW_ROOT)/checks/ngspice.sh < $list
    file delete $list
}

proc bench::val {log n} {
    if {[regexp -line "^$n\\s*=\\s*(\\S+)" $log -> v] && [string is double -strict $v]} { return $v }
    return ""
}

# results of a finished job: dict with bad (count), fails (lines), per window
# energies {window {role fJ-per-op ...}}, and the products read
proc bench::results {job} {
    set f [dict get $job file]
    if {![file exists $f.log]} { sim::die "no log $f.log" }
    set log [braun::slurp $f.log]
    set vdd [dict get $job vdd]
    set bad 0; set fails {}
    set got [dict create]
    foreach s [dict get $job samples] {
        lassign $s c k e
        set v [val $log s${c}_$k]
        set ok [expr {$v ne "" && ($e ? $v >= 0.9*$vdd : $v <= 0.1*$vdd)}]
        if {!$ok} {
            incr bad
            lappend fails [format "cycle %d a=%d b=%d: p%d = %s V, expected %s" $c [lindex [dict get $job ops] $c 0] \
                [lindex [dict get $job ops] $c 1] $k [expr {$v eq "" ? "?" : [format %.3f $v]}] [expr {$e ? ">= [format %.2f [expr {0.9*$vdd}]]" : "<= [format %.2f [expr {0.1*$vdd}]]"}]]
        }
        if {$v ne ""} { dict set got $c [expr {([dict exists $got $c] ? [dict get $got $c] : 0) | (($v > $vdd/2) << $k)}] }
    }
    set E [dict create]
    foreach {kind m0 m1 w r} [dict get $job meas] {
        set q [val $log $m0]
        if {$q eq ""} { sim::die "no $m0 in $f.log" }
        # a supply's current flows into its + node: negative when it delivers
        set e [expr {($kind eq "supply" ? -$q : $q) * $vdd * 1e15}]
        set old [expr {[dict exists $E $w $r] ? [dict get $E $w $r] : 0.0}]
        dict set E $w $r [expr {$old + $e}]
    }
    # per operation
    dict for {w cs} [dict get $job windows] {
        foreach r [dict keys [dict get $E $w]] { dict set E $w $r [expr {[dict get $E $w $r] / [llength $cs]}] }
    }
    return [dict create bad $bad fails $fails energy $E got $got nsamples [llength [dict get $job samples]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv style kind corner period prog out
    if {$out eq ""} { sim::die "usage: tclsh blocks/braun/bench.tcl STYLE sch|ext|ext-swap CORNER PERIOD_NS sweep|energy OUTDIR" 2 }
    if {$style ni [braun::styles]} { sim::die "unknown style '$style' (styles: [join [braun::styles] {, }])" 2 }
    if {![string is double -strict $period] || $period <= 1} { sim::die "bad period '$period' (ns)" 2 }
    file delete -force $out
    set job [bench::deck $style $kind $corner $period $prog $out/deck]
    set t0 [clock milliseconds]
    bench::run [list $job] 1
    set r [bench::results $job]
    set fh [open $out/result.tcl w]; puts $fh [dict merge $job $r]; close $fh
    foreach l [dict get $r fails] { puts "braun bench: $l" }
    puts [format "braun bench: braun_%s (%s) %s period %s ns: %d of %d product bits wrong or short of full swing (%.1f s)" \
        $style $kind $corner $period [dict get $r bad] [dict get $r nsamples] [expr {([clock milliseconds]-$t0)/1000.0}]]
    dict for {w es} [dict get $r energy] {
        set tot 0; foreach v [dict values $es] { set tot [expr {$tot+$v}] }
        puts [format "braun bench:   %-10s %8.1f fJ/op  (%s)" $w $tot [join [lmap {k v} $es {format "%s %.1f" $k $v}] ", "]]
    }
    exit [expr {[dict get $r bad] ? 1 : 0}]
}
