# Liberty characterizer (issue 4): ngspice on the Magic extraction with
# parasitics (build/ext/<cell>.pex.spice) -> one Liberty file per corner.
#
# usage: tclsh char/lib/characterize.tcl [-jobs N] [-keep] CORNER OUT.lib CELL...
#   CORNER  a kit corner name (tt_025C_1v80, ss_100C_1v80, ff_n40C_1v80, ...)
#   OUT.lib written last, atomically (library newswing__<CORNER>)
#   -jobs   ngspice runs in parallel (default: nproc, at most 8); each runs
#           with OMP_NUM_THREADS=1
# needs (per cell): build/ext/<cell>.pex.spice, build/sch/<cell>.spice,
#   verilog/<cell>.v, build/lef/<cell>.lef (area); build/models/<proc>.spice
#   and build/models/spiceinit (make build/models/tt.spice); iverilog.
# Decks and logs: build/char/<corner>/<cell>/ (rewritten every run).
#
# Kinds of cell (from the Verilog model and the schematic header):
#   vref    "* @vref" in the schematic: pg pins, leakage, dont_use
#   domino  a CLK input and at least one other input: CLK is a clock;
#           rising_edge / falling_edge arcs CLK -> output (evaluate /
#           precharge), combinational_rise|fall arcs data -> output (the one
#           direction an evaluating domino gate can switch), and on each data
#           pin non_seq_setup_rising (fall_constraint: a falling input
#           must have fallen before CLK rises, or the gate evaluates
#           falsely) and non_seq_hold_rising (fall_constraint: a high input
#           must not fall until CLK has risen + hold); a rising input may
#           come late, timed by the combinational arcs
#   comb    everything else: combinational arcs from every input
# A model with "always" (sequential) is not supported here and is refused.
#
# Deterministic: fixed formats, sorted cells and pins, no dates or paths.

source [file join [file dirname [file normalize [info script]]] .. .. checks simlib.tcl]

namespace eval ch {
    variable ROOT  [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    # input slews (ns, 20-80 %): full-swing pins (CLK, full-swing data) and
    # reduced-swing inputs (driven by the slow clamped outputs); base loads
    # (pF, times the drive n of a cell named *_<n>)
    variable SLEWS_FS {0.02 0.06 0.15 0.4 1.0}
    variable SLEWS_RS {0.03 0.1 0.3 0.8 2.0}
    variable LOADS {0.0005 0.0015 0.004 0.009 0.02}
    # constraint tables: slew indices (related CLK x constrained data)
    variable CIDX  {0 2 4}
    variable CLOAD 1
    variable WE 8.0   ;# ns: evaluate (and input-high) phase after the edge
    variable WP 6.0   ;# ns: precharge window after CLK falls
    variable WC 8.0   ;# ns: each input phase of a combinational cell
    # setup offsets: how long before CLK rises a falling data input crosses
    # 50 %, in units of the CLK -> output delay (negative: after CLK)
    variable SETUP_OFFS {-1.5 -1.0 -0.7 -0.5 -0.35 -0.2 -0.1 0.0 0.2 0.5}
    variable GLITCH 0.10 ;# setup criterion: the output strays <= 10 % of its level
    variable HOLD_OFFS  {-0.10 0.10 0.25 0.40 0.55 0.70 0.90 1.20}
    variable PUSH 0.10   ;# setup/hold criterion: CLK->out delay pushed out 10 %
}

proc ch::usage {} { sim::die "usage: tclsh char/lib/characterize.tcl \[-jobs N\] \[-keep\] CORNER OUT.lib CELL... | -cell CORNER OUT.tcl CELL | -merge CORNER OUT.lib RES.tcl..." 2 }
proc ch::fmt {v} { return [format %.4f $v] }
proc ch::ns {v} { return [format %.6gn $v] }
proc ch::v {x} { return [format %.6g $x] }

# ---------------------------------------------------------------- cell facts
proc ch::read_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Liberty function of each output from the model's assign statements
proc ch::functions {vfile outs} {
    set txt [read_file $vfile]
    regsub -all {//[^\n]*} $txt {} txt
    set f [dict create]
    foreach {- o e} [regexp -all -inline {assign\s+(\w+)\s*=\s*([^;]+);} $txt] { dict set f $o [string trim $e] }
    foreach o $outs {
        if {![dict exists $f $o]} { sim::die "$vfile: no assign for output $o" 2 }
        set e [dict get $f $o]
        for {set k 0} {$k < 4} {incr k} {
            foreach o2 $outs { if {$o2 ne $o} { regsub -all "\\m$o2\\M" $e "([dict get $f $o2])" e } }
        }
        set e [string map {~ ! "1'b1" 1 "1'b0" 0} $e]
        regsub -all {\s+} $e { } e
        dict set f $o $e
    }
    return $f
}

proc ch::cell_info {cell corner work} {
    variable ROOT
    set B [file normalize $::env(NW_BUILD)]
    set pex $B/ext/$cell.pex.spice; set sch $B/sch/$cell.spice
    set vf $ROOT/verilog/$cell.v;   set lef $B/lef/$cell.lef
    foreach f [list $pex $sch $vf $lef] { if {![file exists $f]} { sim::die "characterize $cell: missing $f" 2 } }
    set i [dict create cell $cell pex $pex]
    # port order of the extracted subcircuit
    set txt [read_file $pex]; regsub -all {\n\+} $txt { } txt
    if {![regexp -line "^\\.subckt $cell (.*)\$" $txt -> plist]} { sim::die "no .subckt $cell in $pex" 2 }
    dict set i ports [regexp -all -inline {\S+} $plist]
    set pg {}
    foreach p {VGND VNB VPB VPWR VPWRA V_REF} { if {$p in [dict get $i ports]} { lappend pg $p } }
    dict set i pg $pg
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [read_file $lef] -> w h]} { sim::die "no SIZE in $lef" 2 }
    dict set i area [format %.4f [expr {$w*$h}]]
    set schtxt [read_file $sch]
    set vtxt [read_file $vf]; regsub -all {//[^\n]*} $vtxt {} vtxt
    if {[regexp {\malways\M} $vtxt]} { sim::die "characterize $cell: sequential models are not supported" 2 }
    set ins {}; set outs {}
    foreach {d n} [sim::verilog_ports $vf] {
        if {$n eq "V_REF"} continue
        if {$d eq "input"} { lappend ins $n } else { lappend outs $n }
    }
    foreach p [concat $ins $outs] { if {$p ni [dict get $i ports]} { sim::die "characterize $cell: model pin $p not in $pex" 2 } }
    if {[regexp -line {^\*\s*@vref} $schtxt]} {
        dict set i kind vref; dict set i ins {}; dict set i outs {}
        return $i
    }
    set ins [lsort $ins]; set outs [lsort $outs]
    dict set i ins $ins; dict set i outs $outs
    dict set i kind [expr {"CLK" in $ins && [llength $ins] > 1 ? "domino" : "comb"}]
    dict set i data [expr {[dict get $i kind] eq "domino" ? [lsearch -all -inline -not -exact $ins CLK] : $ins}]
    dict set i func [functions $vf $outs]
    dict set i tt [sim::truth_table $cell $vf $ins $outs $work]
    # drive: the _<n> suffix scales the load axis
    set drive 1; regexp {_(\d+)$} $cell -> drive
    dict set i drive $drive
    # load axis of each output: the base loads x drive, or x a factor stated
    # in the schematic ("* @loadscale <pin> <factor>", e.g. for a precharge
    # node that is only meant to drive one gate input)
    set ls [dict create]
    foreach o $outs { dict set ls $o $drive }
    foreach {- o f} [regexp -all -inline -line {^\*\s*@loadscale\s+(\S+)\s+(\S+)} [read_file $sch]] {
        if {$o ni $outs} { sim::die "$sch: @loadscale names $o, not an output" 2 }
        dict set ls $o $f
    }
    dict set i lscale $ls
    # signal levels: "@swing <pin> <corner> <lo> <hi>" (outputs), "@vih <corner> <v>" (data inputs)
    lassign [sim::corner $corner] proc temp vdd
    set hdr [sim::header $sch]
    set lv [dict create]; set note [dict create]
    foreach o $outs {
        dict set lv $o $vdd
        if {[dict exists $hdr swing $o]} {
            if {[dict exists $hdr swing $o $corner]} {
                dict set lv $o [lindex [dict get $hdr swing $o $corner] 0]
            } else {
                set lo {}; dict for {c b} [dict get $hdr swing $o] { lappend lo [lindex $b 0] }
                dict set lv $o [lindex [lsort -real $lo] 0]
                dict set note $o "no @swing for $corner: lowest stated"
            }
        }
    }
    foreach p $ins {
        dict set lv $p $vdd
        if {$p eq "CLK" || ![dict exists $hdr vih]} continue
        if {[dict exists $hdr vih $corner]} { dict set lv $p [dict get $hdr vih $corner] } else {
            dict set lv $p [lindex [lsort -real [dict values [dict get $hdr vih]]] 0]
            dict set note $p "no @vih for $corner: lowest stated"
        }
    }
    dict set i level $lv; dict set i lvnote $note; dict set i corner $corner
    return $i
}

# output word (string of bits in outs order) for an input assignment dict
proc ch::eval {info asg} {
    set w ""
    foreach p [dict get $info ins] { append w [dict get $asg $p] }
    return [dict get $info tt $w]
}
proc ch::outbit {info asg o} { return [string index [eval $info $asg] [lsearch -exact [dict get $info outs] $o]] }

# all assignments of `pins` (lists of {pin bit ...}), fewest ones first
proc ch::assignments {pins} {
    set n [llength $pins]; set all {}
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set a {}; set ones 0; set k 0
        foreach p $pins { set b [expr {($v >> ($n-1-$k)) & 1}]; lappend a $p $b; incr ones $b; incr k }
        lappend all [list $ones $v $a]
    }
    return [lmap x [lsort -integer -index 0 [lsort -integer -index 1 $all]] {lindex $x 2}]
}

# sense of output o in pin p, and the side assignment that sensitizes it
# (fewest ones); fixed = pins held at given values ({CLK 1} for domino data)
proc ch::arc {info p o fixed} {
    set others {}
    foreach q [dict get $info ins] { if {$q ne $p && ![dict exists $fixed $q]} { lappend others $q } }
    set pos 0; set neg 0; set side ""; set found 0
    foreach a [assignments $others] {
        set a [dict merge $a $fixed]
        set y0 [outbit $info [dict merge $a [list $p 0]] $o]
        set y1 [outbit $info [dict merge $a [list $p 1]] $o]
        if {$y0 == $y1} continue
        if {$y1 > $y0} { incr pos } else { incr neg }
        if {!$found} { set side $a; set found 1 }
    }
    if {!$found} { return {} }
    set sense [expr {$pos && $neg ? "non_unate" : ($pos ? "positive_unate" : "negative_unate")}]
    return [list $sense $side]
}

# ---------------------------------------------------------------- decks
# deck text: models, cell, the instances (one supply source each: VPWR, VPB,
# V_REF and VPWRA of an instance share it; they are all VDD at n = 0)
proc ch::deck_head {info corner title} {
    lassign [sim::corner $corner] proc temp vdd
    return "* [dict get $info cell] $corner: $title\n.include [sim::models $proc]\n.include [dict get $info pex]\n.temp $temp\n.options reltol=0.003\n"
}
# one instance k; pins: dict pin -> node; other signal pins get their own node
proc ch::inst {info k vdd} {
    set nodes {}
    foreach p [dict get $info ports] {
        switch -- $p {
            VGND - VNB { lappend nodes 0 }
            VPWR - VPB - V_REF - VPWRA { lappend nodes s$k }
            default { lappend nodes [string tolower $p]_$k }
        }
    }
    return "X$k [join $nodes] [dict get $info cell]\nVs$k s$k 0 $vdd\n"
}
# PWL of a ramp list: {t0 level0} then {start ramp level}...; ramp = 20-80 % slew / 0.6
proc ch::src {name node v0 edges} {
    set s "V$name $node 0 PWL(0 $v0"
    foreach e $edges {
        lassign $e t0 r v
        append s " [ns $t0] $v0 [ns [expr {$t0 + $r}]] $v"
        set v0 $v
    }
    return "$s)\n"
}
proc ch::slews {info p} {
    lassign [sim::corner [dict get $info corner]] proc temp vdd
    return [expr {[dict get $info level $p] == $vdd ? $::ch::SLEWS_FS : $::ch::SLEWS_RS}]
}
proc ch::stag {info p} { return [expr {[slews $info $p] eq $::ch::SLEWS_FS ? "fs" : "rs"}] }
proc ch::ramp {slew} { return [expr {$slew / 0.6}] }
proc ch::xdir {rf} { return [expr {$rf eq "rise" ? "RISE" : "FALL"}] }
# meas lines: delay and 20-80 transition of output o (level vo) after an edge of pin
# p (level vp) that starts at t0
proc ch::meas_arc {tag k p vp prf o vo orf t0} {
    set n [string tolower $p]_$k; set m [string tolower $o]_$k
    set td [ns [expr {$t0 - 0.001}]]
    set lo [expr {$orf eq "rise" ? 0.2 : 0.8}]; set hi [expr {$orf eq "rise" ? 0.8 : 0.2}]
    append s "meas tran ${tag}d_$k TRIG v($n) VAL=[v [expr {0.5*$vp}]] TD=$td [xdir $prf]=1 TARG v($m) VAL=[v [expr {0.5*$vo}]] TD=$td [xdir $orf]=1\n"
    append s "meas tran ${tag}t_$k TRIG v($m) VAL=[v [expr {$lo*$vo}]] TD=$td [xdir $orf]=1 TARG v($m) VAL=[v [expr {$hi*$vo}]] TD=$td [xdir $orf]=1\n"
    return $s
}
# supply charge of instance k in [a,b]; output level at a and b
proc ch::meas_energy {tag k o a b} {
    set m [string tolower $o]_$k
    return "meas tran ${tag}q_$k INTEG i(vs$k) FROM=[ns $a] TO=[ns $b]\nmeas tran ${tag}va_$k FIND v($m) AT=[ns $a]\nmeas tran ${tag}vb_$k FIND v($m) AT=[ns $b]\n"
}
proc ch::meas_charge {tag src a b} { return "meas tran $tag INTEG i(v$src) FROM=[ns $a] TO=[ns $b]\n" }
proc ch::loads {info o} { variable LOADS; set f [dict get $info lscale $o]; return [lmap c $LOADS {expr {$c * $f}}] }
# template suffix of a load scale: 1 -> x1, 0.25 -> x0p25
proc ch::xname {f} { return "x[string map {. p} [format %g $f]]" }
proc ch::deck_end {tstop meas} {
    return ".tran 40p [ns $tstop]\n.control\nrun\n${meas}.endc\n.end\n"
}

# every input of instance k at its static value except `skip`
proc ch::static_inputs {info k asg skip} {
    set s ""
    foreach p [dict get $info ins] {
        if {$p in $skip} continue
        set v [expr {[dict get $asg $p] ? [dict get $info level $p] : 0}]
        append s "V[string tolower $p]_$k [string tolower $p]_$k 0 $v\n"
    }
    return $s
}
proc ch::other_loads {info k o} {
    set s ""
    foreach q [dict get $info outs] { if {$q ne $o} { append s "Cl[string tolower $q]_$k [string tolower $q]_$k 0 [lindex [loads $info $q] 1]p\n" } }
    return $s
}

# The grid of one arc: instances k = base + 5*i + j (slew i, load j).
# Deck "edge": pin p ramps up at t0, down at t1 (every other input static at
# the sensitizing assignment asg); output o loaded by load j.  For domino data
# arcs CLK rises first (precharge ends) with the edge of the data pin later.
proc ch::grid_deck {info corner job p o asg t0 t1 tstop} {
    lassign [sim::corner $corner] proc temp vdd
    set d [deck_head $info $corner "$p -> $o grid"]
    set m ""
    set vp [dict get $info level $p]; set vo [dict get $info level $o]
    set ls [loads $info $o]
    set k 0
    foreach s [slews $info $p] {
        foreach c $ls {
            append d [inst $info $k $vdd]
            set skip [list $p]
            if {[dict get $info kind] eq "domino" && $p ne "CLK"} {
                lappend skip CLK
                append d [src clk_$k clk_$k 0 [list [list 0.1 [ramp 0.06] $vdd]]]
            }
            append d [static_inputs $info $k $asg $skip]
            append d [src [string tolower $p]_$k [string tolower $p]_$k 0 [list [list $t0 [ramp $s] $vp] [list $t1 [ramp $s] 0]]]
            append d "Cl[string tolower $o]_$k [string tolower $o]_$k 0 ${c}p\n" [other_loads $info $k $o]
            incr k
        }
    }
    return [list $d $m]
}

# ---------------------------------------------------------------- jobs
# A job: {id deckfile meas...}; run_jobs runs them at most $jobs at a time.
proc ch::write_deck {dir name text} {
    set f $dir/$name.sp
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc ch::run_jobs {decks jobs} {
    variable running 0; variable out; variable queue $decks
    array unset out
    proc start_next {} {
        variable running; variable queue
        while {$running < $::ch::JOBS && [llength $queue]} {
            set f [lindex $queue 0]; set queue [lrange $queue 1 end]
            set n [file tail $f]
            set fh [open [list | sh -c "cd '[file dirname $f]' && OMP_NUM_THREADS=1 exec ngspice -b '$n' > '$n.log' 2>&1"] r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list ::ch::done $fh $f]
            set ::ch::T0($f) [clock milliseconds]
            incr running
        }
        if {!$running} { set ::ch::alldone 1 }
    }
    proc done {fh f} {
        variable running
        read $fh
        if {![eof $fh]} return
        fconfigure $fh -blocking 1
        if {[catch {close $fh} e]} { puts stderr "newswing: ngspice on $f: $e" }
        set ::ch::TIME($f) [expr {([clock milliseconds] - $::ch::T0($f)) / 1000.0}]
        incr running -1
        start_next
    }
    set ::ch::JOBS $jobs
    set ::ch::alldone 0
    start_next
    if {!$::ch::alldone} { vwait ::ch::alldone }
}
# measured values of a finished deck: dict name -> value ("" when failed)
proc ch::results {f} {
    set log [read_file $f.log]
    if {[regexp -line {^Error(?!: measure)|fatal error|simulation interrupted|Timestep too small} $log]} { sim::die "ngspice failed on $f (see $f.log)" }
    set r [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> n v] && [string is double -strict $v]} { dict set r $n $v }
    }
    return $r
}
proc ch::need {r name f} {
    if {![dict exists $r $name]} { sim::die "measurement $name failed in $f (see $f.log)" }
    return [dict get $r $name]
}

# ---------------------------------------------------------------- planning
# Phase 1: arc grids, pin capacitance, leakage.  Each plan entry:
#   {deck file, kind, pin, out, in-edge, out-edge, t0, t1, tstop}
proc ch::plan_cell {info corner dir} {
    variable WE; variable WP
    lassign [sim::corner $corner] proc temp vdd
    set plan {}
    set kind [dict get $info kind]
    if {$kind eq "vref"} {
        return [list [list [write_deck $dir leak [leak_deck $info $corner $dir]] leak]]
    }
    lappend plan [list [leak_deck $info $corner $dir] leak]
    foreach o [dict get $info outs] {
        if {$kind eq "domino"} {
            set a [arc $info CLK $o {}]
            if {$a eq ""} { sim::die "[dict get $info cell]: CLK does not switch $o" 2 }
            lassign $a sense asg
            set t0 0.1; set t1 [expr {$t0 + $WE}]; set tstop [expr {$t1 + $WP}]
            set pl [list CLK $o $sense $asg $t0 $t1 $tstop]
            lassign [grid_deck $info $corner clk CLK $o $asg $t0 $t1 $tstop] d
            lappend plan [list $d grid {*}$pl]
            foreach p [dict get $info data] {
                set a [arc $info $p $o {CLK 1}]
                if {$a eq ""} continue
                lassign $a sense asg
                set t0 1.0; set t1 [expr {$t0 + $WE}]; set tstop [expr {$t1 + 1.5}]
                lassign [grid_deck $info $corner d $p $o $asg $t0 $t1 $tstop] d
                lappend plan [list $d grid $p $o $sense $asg $t0 $t1 $tstop]
            }
        } else {
            foreach p [dict get $info ins] {
                set a [arc $info $p $o {}]
                if {$a eq ""} continue
                lassign $a sense asg
                set t0 0.1; set t1 [expr {$t0 + $::ch::WC}]; set tstop [expr {$t1 + $::ch::WC}]
                lassign [grid_deck $info $corner c $p $o $asg $t0 $t1 $tstop] d
                lappend plan [list $d grid $p $o $sense $asg $t0 $t1 $tstop]
            }
        }
    }
    # domino: CLK toggling with no output switching (its own pin power)
    if {$kind eq "domino"} { lappend plan [list [clkpower_deck $info $corner] clkpower] }
    # finish grid decks: measurements per instance
    set out {}; set n 0
    foreach e $plan {
        lassign $e d what p o sense asg t0 t1 tstop
        if {$what eq "grid"} {
            set d [grid_meas $info $d $p $o $sense $t0 $t1 $tstop]
            set name grid$n; incr n
        } else { set name $what }
        lappend out [list [write_deck $dir $name $d] {*}[lrange $e 1 end]]
    }
    return $out
}

# measurements of a grid deck
proc ch::grid_meas {info d p o sense t0 t1 tstop} {
    set vp [dict get $info level $p]; set vo [dict get $info level $o]
    set domdata [expr {[dict get $info kind] eq "domino" && $p ne "CLK"}]
    set rf1 [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    set rf2 [expr {$rf1 eq "rise" ? "fall" : "rise"}]
    set m ""
    for {set k 0} {$k < 25} {incr k} {
        append m [meas_arc a $k $p $vp rise $o $vo $rf1 $t0]
        if {!$domdata} { append m [meas_arc b $k $p $vp fall $o $vo $rf2 $t1] }
        append m [meas_energy a $k $o $t0 $t1] [meas_energy b $k $o $t1 $tstop]
    }
    # pin capacitance: the instance at slew 0.06 ns, the smallest load
    set k 5; set r [ramp [lindex [slews $info $p] 1]]
    set n [string tolower $p]_$k
    append m [meas_charge capr $n [expr {$t0 - 0.01}] [expr {$t0 + $r + 0.05}]]
    append m [meas_charge capf $n [expr {$t1 - 0.01}] [expr {$t1 + $r + 0.05}]]
    return "$d[deck_end $tstop $m]"
}

# leakage: one instance per input state, DC operating point
proc ch::leak_deck {info corner dir} {
    lassign [sim::corner $corner] proc temp vdd
    set d [deck_head $info $corner "leakage per input state"]
    set k 0; set m ""
    foreach a [leak_states $info] {
        append d [inst $info $k $vdd] [static_inputs $info $k $a {}]
        append m "print i(vs$k)\n"
        incr k
    }
    return "$d.control\nop\n$m.endc\n.end\n"
}
proc ch::leak_states {info} {
    if {[dict get $info kind] eq "vref"} { return [list {}] }
    set st {}
    set n [llength [dict get $info ins]]
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set a {}; set k 0
        foreach p [dict get $info ins] { lappend a $p [expr {($v >> ($n-1-$k)) & 1}]; incr k }
        lappend st $a
    }
    return $st
}

# domino CLK power with no output switching: data all low, one instance per slew
proc ch::clkpower_deck {info corner} {
    variable WE; variable WP
    lassign [sim::corner $corner] proc temp vdd
    set asg {}
    foreach p [dict get $info data] { lappend asg $p 0 }
    set s0 [eval $info [dict merge $asg {CLK 0}]]; set s1 [eval $info [dict merge $asg {CLK 1}]]
    if {$s0 ne $s1} { sim::die "[dict get $info cell]: outputs switch with CLK when every data input is low" 2 }
    set t0 0.1; set t1 [expr {$t0 + $WE}]; set tstop [expr {$t1 + $WP}]
    set d [deck_head $info $corner "CLK with data low"]
    set m ""; set k 0
    set o [lindex [dict get $info outs] 0]
    foreach s [slews $info CLK] {
        append d [inst $info $k $vdd] [static_inputs $info $k [dict merge $asg {CLK 0}] CLK]
        append d [src clk_$k clk_$k 0 [list [list $t0 [ramp $s] $vdd] [list $t1 [ramp $s] 0]]]
        foreach q [dict get $info outs] { append d "Cl[string tolower $q]_$k [string tolower $q]_$k 0 [lindex [loads $info $q] 1]p\n" }
        append m [meas_energy a $k $o $t0 $t1] [meas_energy b $k $o $t1 $tstop]
        incr k
    }
    return "$d[deck_end $tstop $m]"
}

# ---------------------------------------------------------------- phase 1 results
proc ch::grid_results {info corner e} {
    lassign $e f what p o sense asg t0 t1 tstop
    lassign [sim::corner $corner] proc temp vdd
    set r [results $f]
    set vo [dict get $info level $o]
    set domdata [expr {[dict get $info kind] eq "domino" && $p ne "CLK"}]
    set rf1 [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    set rf2 [expr {$rf1 eq "rise" ? "fall" : "rise"}]
    set ls [loads $info $o]
    set res [dict create pin $p out $o sense $sense asg $asg]
    foreach tag {a b} orf [list $rf1 $rf2] {
        if {$tag eq "b" && $domdata} continue
        set D {}; set T {}; set E {}
        for {set k 0} {$k < 25} {incr k} {
            set c [lindex $ls [expr {$k % 5}]]
            lappend D [expr {[need $r ${tag}d_$k $f] * 1e9}]
            lappend T [expr {[need $r ${tag}t_$k $f] * 1e9}]
            # supply energy (pJ) less what the load took from the supply on an output rise
            set q [expr {-[need $r ${tag}q_$k $f]}]
            set dv [expr {[need $r ${tag}vb_$k $f] - [need $r ${tag}va_$k $f]}]
            set el [expr {$orf eq "rise" ? $vdd * $c * 1e-12 * $dv : 0}]
            lappend E [expr {($vdd * $q - $el) * 1e12}]
        }
        dict set res $orf [dict create delay $D trans $T energy $E edge [expr {$tag eq "a" ? "rise" : "fall"}]]
    }
    lassign [sim::corner $corner] proc temp vdd
    set vp [dict get $info level $p]
    dict set res cap rise [expr {-[need $r capr $f] / $vp * 1e12}]
    if {[dict exists $r capf]} { dict set res cap fall [expr {[dict get $r capf] / $vp * 1e12}] }
    return $res
}
proc ch::leak_results {info corner f} {
    lassign [sim::corner $corner] proc temp vdd
    set log [read_file $f.log]
    set out {}; set k 0
    foreach a [leak_states $info] {
        if {![regexp -nocase "i\\(vs$k\\)\\s*=\\s*(\\S+)" $log -> i]} { sim::die "no leakage current $k in $f.log" }
        # nW
        lappend out [list $a [expr {-$i * $vdd * 1e9}]]
        incr k
    }
    return $out
}
proc ch::clkpower_results {info corner f} {
    lassign [sim::corner $corner] proc temp vdd
    set r [results $f]
    set R {}; set F {}
    for {set k 0} {$k < 5} {incr k} {
        lappend R [expr {-$vdd * [need $r aq_$k $f] * 1e12}]
        lappend F [expr {-$vdd * [need $r bq_$k $f] * 1e12}]
    }
    return [list $R $F]
}

# ---------------------------------------------------------------- constraints
# One deck per data pin: setup (data rises s before CLK) and hold (data falls
# h after CLK) at CIDX x CIDX slews, offsets scaled by the reference delay,
# plus one reference instance per CLK slew (data static).  Times between 50 %
# crossings.  Criterion: CLK -> out 50 % pushed out by PUSH x reference.
proc ch::cons_deck {info corner dir p o grids} {
    variable CIDX; variable CLOAD; variable SETUP_OFFS; variable HOLD_OFFS; variable PUSH
    lassign [sim::corner $corner] proc temp vdd
    set gc [dict get $grids CLK,$o]; set gd [dict get $grids $p,$o]
    set orf [expr {[dict get $gc sense] eq "negative_unate" ? "fall" : "rise"}]
    set asg [dict get $gd asg]; dict set asg $p 1
    set vp [dict get $info level $p]; set vo [dict get $info level $o]
    set cl [lindex [loads $info $o] $CLOAD]
    set SC [slews $info CLK]; set SD [slews $info $p]
    # reference CLK -> out and data -> out at the constraint load (ns)
    set dref {}; set s0 {}
    foreach ci $CIDX {
        set dc [lindex [dict get $gc $orf delay] [expr {5*$ci + $CLOAD}]]
        dict set dref $ci $dc
        foreach di $CIDX {
            dict set s0 $ci,$di [expr {[lindex [dict get $gd $orf delay] [expr {5*$di + $CLOAD}]] - $dc}]
        }
    }
    # one deck per (CLK slew, data slew): a reference instance (data settled)
    # and the setup and hold offsets; instances {k type offset}
    set out {}
    foreach ci $CIDX {
        set dc [dict get $dref $ci]
        set rc [ramp [lindex $SC $ci]]
        foreach di $CIDX {
            set rd [ramp [lindex $SD $di]]
            set insts [list [list 0 ref 0]]; set k 1; set tmin 0
            # setup: the data input falls (50 %) `off` before CLK rises
            foreach x $SETUP_OFFS {
                set s [expr {$x * $dc}]
                lappend insts [list $k setup $s]; incr k
                set tmin [expr {max($tmin, $s + 0.5*$rd)}]
            }
            foreach x $HOLD_OFFS { lappend insts [list $k hold [expr {$x * $dc + 0.5*$rd}]]; incr k }
            set tc [expr {0.1 + max($tmin, 0.5*$rc)}]
            set tstop [expr {$tc + 3.0*$dc + 0.5}]
            set d [deck_head $info $corner "setup/hold of $p against CLK on $o, CLK slew [lindex $SC $ci], $p slew [lindex $SD $di]"]
            set m ""
            foreach it $insts {
                lassign $it k type off
                append d [inst $info $k $vdd]
                append d [src clk_$k clk_$k 0 [list [list [expr {$tc - 0.5*$rc}] $rc $vdd]]]
                set pn [string tolower $p]_$k
                set on [string tolower $o]_$k
                switch $type {
                    ref   { append d [static_inputs $info $k $asg CLK] }
                    setup {
                        append d [static_inputs $info $k $asg [list CLK $p]]
                        append d "V$pn $pn 0 PWL(0 $vp [ns [expr {$tc - $off - 0.5*$rd}]] $vp [ns [expr {$tc - $off + 0.5*$rd}]] 0)\n"
                    }
                    hold {
                        append d [static_inputs $info $k $asg [list CLK $p]]
                        append d "V$pn $pn 0 PWL(0 $vp [ns [expr {$tc + $off - 0.5*$rd}]] $vp [ns [expr {$tc + $off + 0.5*$rd}]] 0)\n"
                    }
                }
                append d "Cl${on} ${on} 0 ${cl}p\n" [other_loads $info $k $o]
                if {$type eq "setup"} {
                    # how far the output strays from its precharged level
                    set mm [expr {$orf eq "rise" ? "MAX" : "MIN"}]
                    append m "meas tran x_$k $mm v($on) FROM=[ns $tc] TO=[ns $tstop]\n"
                } else {
                    append m "meas tran x_$k WHEN v($on)=[v [expr {0.5*$vo}]] [xdir $orf]=1\n"
                }
            }
            set f [write_deck $dir cons_${p}_$ci$di "$d[deck_end $tstop $m]"]
            lappend out [list $f $ci $di $tc $insts $orf $vo]
        }
    }
    return $out
}
# the 3 x 3 setup and hold tables of one pin from its decks
proc ch::cons_results {info decks} {
    variable PUSH
    set out [dict create setup {} hold {}]
    foreach e $decks {
        lassign $e f ci di tc insts orf vo
        set r [results $f]
        set pts [dict create setup {} hold {}]
        foreach it $insts {
            lassign $it k type off
            if {$type eq "setup"} {
                if {![dict exists $r x_$k]} { sim::die "no output level x_$k in $f" }
                set x [dict get $r x_$k]
                dict lappend pts setup [list $off [expr {$orf eq "rise" ? $x : $vo - $x}]]
                continue
            }
            set t [expr {[dict exists $r x_$k] ? [dict get $r x_$k]*1e9 - $tc : Inf}]
            if {$type eq "ref"} {
                if {$t == Inf} { sim::die "reference CLK edge did not switch [dict get $info cell] in $f" }
                set ref $t
            } else { dict lappend pts $type [list $off $t] }
        }
        dict lappend out setup [crossing [dict get $pts setup] [expr {$::ch::GLITCH * $vo}] "setup in $f"]
        dict lappend out hold [crossing [dict get $pts hold] [expr {(1 + $PUSH) * $ref}] "hold in $f"]
    }
    return $out
}
# smallest offset at which the output time is within lim (setup: t falls
# with offset; hold: likewise); linear between the bracketing points, the
# conservative end when there is no bracket.
proc ch::crossing {pts lim type} {
    set pts [lsort -real -index 0 $pts]
    set prev ""
    foreach pt $pts {
        lassign $pt x t
        if {$t <= $lim} {
            if {$prev eq ""} { return $x }
            lassign $prev x0 t0
            if {$t0 == Inf} { return $x }
            return [expr {$x0 + ($x - $x0) * ($t0 - $lim) / ($t0 - $t)}]
        }
        set prev $pt
    }
    puts stderr "newswing: $type constraint not bracketed (outputs: $pts); using the largest offset"
    return [lindex $pts end 0]
}

# ---------------------------------------------------------------- Liberty
proc ch::vname {v} { return "VSW_[string map {. p} [format %.2f $v]]" }
proc ch::row {vals f} { return "\"[join [lmap v $vals {format $f $v}] {, }]\"" }
# a table; energies (*_power) get 1 aJ resolution, times 0.1 ps
proc ch::table {ind name tmpl vals n} {
    set f [expr {[string match *_power $name] ? "%.6f" : "%.4f"}]
    set rows {}
    for {set i 0} {$i < [llength $vals]} {incr i $n} { lappend rows [row [lrange $vals $i [expr {$i+$n-1}]] $f] }
    return "$ind$name ($tmpl) {\n$ind  values ([join $rows ", \\\n$ind          "]);\n$ind}\n"
}

proc ch::liberty {corner cells infos res} {
    variable SLEWS_FS; variable SLEWS_RS; variable LOADS; variable CIDX
    lassign [sim::corner $corner] proc temp vdd
    set lib newswing__$corner
    # reduced levels in use
    set levels {}
    foreach c $cells {
        set i [dict get $infos $c]
        if {[dict get $i kind] eq "vref"} continue
        dict for {p v} [dict get $i level] { if {$v != $vdd} { dict set levels [vname $v] $v } }
    }
    set drives {}
    foreach c $cells {
        if {[dict get $infos $c kind] eq "vref"} continue
        foreach f [dict values [dict get $infos $c lscale]] { lappend drives $f }
    }
    set drives [lsort -real -unique $drives]
    set L "/*\n * $lib -- newswing reduced-swing domino cells, corner $corner\n"
    append L " * ($proc models, $temp C, VDD = $vdd V, V_REF = VDD: n = 0).\n"
    append L " * Written by char/lib/characterize.tcl from ngspice runs on the Magic\n"
    append L " * extraction with parasitics of each cell; do not edit.\n *\n"
    append L " * Thresholds: delays between 50 % points, transitions between 20 % and\n"
    append L " * 80 % points (slew_derate 1), each as a percentage of THE PIN'S OWN LEVEL:\n"
    append L " *   full-swing pins: VPWR = $vdd V;\n"
    dict for {n v} $levels {
        append L " *   $n = $v V: reduced-swing pins whose output_signal_level or\n"
        append L " *     input_signal_level is $n (delay at [format %.3f [expr {0.5*$v}]] V, transition\n"
        append L " *     [format %.3f [expr {0.2*$v}]] .. [format %.3f [expr {0.8*$v}]] V); the level is the low end of the\n"
        append L " *     stated swing band (\"@swing\") or the stated input level (\"@vih\").\n"
    }
    append L " * Inputs are linear ramps 0 .. level lasting slew / 0.6.\n"
    append L " * OpenSTA reads voltage_map / *_signal_level but does not use them: the\n"
    append L " * tables already hold delays measured at the thresholds above.\n"
    append L " * internal_power: energy (pJ) from VPWR, VPB and V_REF in the window of\n"
    append L " *   the event, less VDD x C_load x the output's own rise on a rising output;\n"
    append L " *   on a domino output less the CLK pin's own energy (CLK internal_power,\n"
    append L " *   measured with every data input low), which is counted on every CLK edge.\n"
    append L " * Domino constraints, both on falling data against the rising CLK (a\n"
    append L " *   rising data input may arrive late in the evaluate phase: the\n"
    append L " *   combinational arcs time it):\n"
    append L " *   setup (non_seq_setup_rising, fall_constraint) = how long before CLK\n"
    append L " *     rises a falling input must have fallen (50 %) so that the output\n"
    append L " *     strays at most 10 % of its level from its precharged value (no\n"
    append L " *     false evaluation; a precharge node such as CON is such an input);\n"
    append L " *   hold (non_seq_hold_rising, fall_constraint) = how long after CLK rises\n"
    append L " *     a high input must stay high so that CLK -> output moves out by at\n"
    append L " *     most 10 % of its value with data settled.\n */\n"
    append L "library ($lib) {\n"
    append L "  technology (cmos);\n  delay_model : table_lookup;\n"
    append L "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
    append L "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} { append L "  $k : 50;\n" }
    foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { append L "  $k : 20;\n" }
    foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { append L "  $k : 80;\n" }
    append L "  slew_derate_from_library : 1;\n"
    append L "  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append L "  operating_conditions ($corner) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
    append L "  default_operating_conditions : $corner;\n"
    append L "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0;\n"
    append L "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_leakage_power_density : 0;\n"
    append L "  default_max_transition : [fmt [lindex $SLEWS_RS end]];\n"
    foreach n {VPWR VPB V_REF VPWRA} { append L "  voltage_map ($n, $vdd);\n" }
    foreach n {VGND VNB} { append L "  voltage_map ($n, 0);\n" }
    dict for {n v} $levels { append L "  voltage_map ($n, $v);\n" }
    foreach {tag sl} [list fs $SLEWS_FS rs $SLEWS_RS] {
        set si [join $sl ", "]
        foreach d $drives {
            set li [join [lmap c $LOADS {format %.4f [expr {$c*$d}]}] ", "]
            append L "  lu_table_template (del_${tag}_[xname $d]) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"$si\");\n    index_2 (\"$li\");\n  }\n"
            append L "  power_lut_template (pwr_${tag}_[xname $d]) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"$si\");\n    index_2 (\"$li\");\n  }\n"
        }
        append L "  power_lut_template (pwr_slew_$tag) {\n    variable_1 : input_transition_time;\n    index_1 (\"$si\");\n  }\n"
        set ci [join [lmap x $CIDX {lindex $SLEWS_FS $x}] ", "]
        set di [join [lmap x $CIDX {lindex $sl $x}] ", "]
        append L "  lu_table_template (cons_fs_$tag) {\n    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n    index_1 (\"$ci\");\n    index_2 (\"$di\");\n  }\n"
    }
    foreach c $cells { append L [lib_cell [dict get $infos $c] [dict get $res $c] $vdd] }
    append L "}\n"
    return $L
}

proc ch::lib_cell {info r vdd} {
    set c [dict get $info cell]; set kind [dict get $info kind]
    set L "  cell ($c) {\n    area : [dict get $info area];\n"
    if {$kind eq "vref"} { append L "    dont_use : true;\n    dont_touch : true;\n" }
    # leakage
    set leak [dict get $r leak]
    set sum 0
    foreach s $leak { set sum [expr {$sum + [lindex $s 1]}] }
    append L "    cell_leakage_power : [format %.6f [expr {$sum / [llength $leak]}]];\n"
    if {[llength $leak] > 1} {
        foreach s $leak {
            lassign $s a v
            set w {}
            dict for {p b} $a { lappend w [expr {$b ? $p : "!$p"}] }
            append L "    leakage_power () {\n      when : \"[join $w &]\";\n      value : [format %.6f $v];\n      related_pg_pin : VPWR;\n    }\n"
        }
    }
    # pg pins
    foreach p [dict get $info pg] {
        set t [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell VPWRA backup_power V_REF backup_power} $p]
        append L "    pg_pin ($p) {\n      voltage_name : $p;\n      pg_type : $t;\n"
        if {$p eq "VPWR" && "VPB" in [dict get $info pg]} { append L "      related_bias_pin : VPB;\n" }
        if {$p eq "VGND" && "VNB" in [dict get $info pg]} { append L "      related_bias_pin : VNB;\n" }
        if {$p eq "V_REF" && $kind eq "vref"} { append L "      direction : output;\n" }
        append L "    }\n"
    }
    if {$kind eq "vref"} { return "$L  \}\n" }
    set pwr [expr {"VPWRA" in [dict get $info pg] && "VPWR" ni [dict get $info pg] ? "VPWRA" : "VPWR"}]
    set lv [dict get $info level]
    # inputs
    foreach p [dict get $info ins] {
        append L "    pin ($p) {\n      direction : input;\n"
        if {$kind eq "domino" && $p eq "CLK"} { append L "      clock : true;\n" }
        set caps [dict get $r cap $p]
        set cr [dict get $caps rise]; set cf [expr {[dict exists $caps fall] ? [dict get $caps fall] : $cr}]
        append L "      capacitance : [format %.6f [expr {max($cr,$cf)}]];\n"
        append L "      rise_capacitance : [format %.6f $cr];\n      fall_capacitance : [format %.6f $cf];\n"
        append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n"
        if {[dict get $lv $p] != $vdd} { append L "      input_signal_level : [vname [dict get $lv $p]];\n" }
        if {$kind eq "domino" && $p eq "CLK"} {
            lassign [dict get $r clkpower] R F
            append L "      internal_power () {\n        related_pg_pin : $pwr;\n"
            append L [table "        " rise_power pwr_slew_fs $R 5] [table "        " fall_power pwr_slew_fs $F 5]
            append L "      }\n"
        }
        if {$kind eq "domino" && $p ne "CLK" && [dict exists $r cons $p]} {
            set k [dict get $r cons $p]
            append L "      timing () {\n        related_pin : CLK;\n        timing_type : non_seq_setup_rising;\n"
            append L [table "        " fall_constraint cons_fs_[stag $info $p] [dict get $k setup] 3] "      }\n"
            append L "      timing () {\n        related_pin : CLK;\n        timing_type : non_seq_hold_rising;\n"
            append L [table "        " fall_constraint cons_fs_[stag $info $p] [dict get $k hold] 3] "      }\n"
        }
        append L "    }\n"
    }
    # outputs
    foreach o [dict get $info outs] {
        set d [dict get $info lscale $o]
        append L "    pin ($o) {\n      direction : output;\n      function : \"[dict get $info func $o]\";\n"
        append L "      max_capacitance : [format %.4f [expr {[lindex $::ch::LOADS end]*$d}]];\n"
        append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n"
        if {[dict get $lv $o] != $vdd} { append L "      output_signal_level : [vname [dict get $lv $o]];\n" }
        set pl ""
        foreach g [dict get $r grids] {
            if {[dict get $g out] ne $o} continue
            set p [dict get $g pin]
            set groups ""
            set pw ""
            foreach orf {rise fall} {
                if {![dict exists $g $orf]} continue
                set t [dict get $g $orf]
                set E [dict get $t energy]
                set cr [expr {$orf eq "rise" ? "cell_rise" : "cell_fall"}]
                set tr [expr {$orf eq "rise" ? "rise_transition" : "fall_transition"}]
                set st [stag $info $p]
                set tabs [table "        " $cr del_${st}_[xname $d] [dict get $t delay] 5][table "        " $tr del_${st}_[xname $d] [dict get $t trans] 5]
                if {$kind eq "domino" && $p eq "CLK"} {
                    # an edge arc per CLK edge; energy less the CLK pin's own at that slew
                    set tt [expr {[dict get $t edge] eq "rise" ? "rising_edge" : "falling_edge"}]
                    lassign [dict get $r clkpower] R F
                    set own [expr {[dict get $t edge] eq "rise" ? $R : $F}]
                    set E2 {}
                    for {set k 0} {$k < 25} {incr k} { lappend E2 [expr {[lindex $E $k] - [lindex $own [expr {$k/5}]]}] }
                    set E $E2
                    append L "      timing () {\n        related_pin : CLK;\n        timing_type : $tt;\n$tabs      }\n"
                } else {
                    append groups $tabs
                }
                append pw [table "        " ${orf}_power pwr_${st}_[xname $d] $E 5]
            }
            if {$groups ne ""} {
                set tt combinational
                if {$kind eq "domino"} { set tt combinational_[expr {[dict exists $g rise] ? "rise" : "fall"}] }
                append L "      timing () {\n        related_pin : $p;\n        timing_sense : [dict get $g sense];\n        timing_type : $tt;\n$groups      }\n"
            }
            append pl "      internal_power () {\n        related_pin : $p;\n        related_pg_pin : $pwr;\n$pw      }\n"
        }
        append L $pl "    }\n"
    }
    return "$L  }\n"
}

# ---------------------------------------------------------------- main
# characterize CELLS at CORNER -> {infos res} (two dicts keyed by cell)
proc ch::run_cells {corner cells jobs} {
    set top [file normalize $::env(NW_BUILD)/char/$corner]
    set infos [dict create]; set plans [dict create]; set decks {}
    set t0 [clock milliseconds]
    foreach c $cells {
        set dir $top/$c
        file delete -force $dir; file mkdir $dir
        file copy -force [file normalize $::env(NW_BUILD)/models/spiceinit] $dir/.spiceinit
        set i [cell_info $c $corner $dir]
        dict set infos $c $i
        set pl [plan_cell $i $corner $dir]
        dict set plans $c $pl
        foreach e $pl { lappend decks [lindex $e 0] }
    }
    run_jobs $decks $jobs
    # phase 1 results, then the constraint decks of the domino cells
    set res [dict create]; set cdecks {}; set cplans [dict create]
    foreach c $cells {
        set i [dict get $infos $c]
        set r [dict create grids {} cap {}]
        set grids [dict create]
        foreach e [dict get $plans $c] {
            switch [lindex $e 1] {
                leak { dict set r leak [leak_results $i $corner [lindex $e 0]] }
                clkpower { dict set r clkpower [clkpower_results $i $corner [lindex $e 0]] }
                grid {
                    set g [grid_results $i $corner $e]
                    dict lappend r grids $g
                    dict set grids [dict get $g pin],[dict get $g out] $g
                    set p [dict get $g pin]
                    if {![dict exists $r cap $p]} { dict set r cap $p [dict get $g cap] }
                }
            }
        }
        foreach p [dict get $i ins] {
            if {![dict exists $r cap $p]} { sim::die "$c: input $p switches no output" 2 }
        }
        if {[dict get $i kind] eq "domino"} {
            foreach p [dict get $i data] {
                # the first output this pin switches
                foreach o [dict get $i outs] {
                    if {[dict exists $grids $p,$o]} {
                        set e [cons_deck $i $corner $top/$c $p $o $grids]
                        dict set cplans $c $p $e
                        foreach x $e { lappend cdecks [lindex $x 0] }
                        break
                    }
                }
            }
        }
        dict set res $c $r
    }
    set t1 [clock milliseconds]
    run_jobs $cdecks $jobs
    foreach c [dict keys $cplans] {
        set r [dict get $res $c]
        dict for {p e} [dict get $cplans $c] { dict set r cons $p [cons_results [dict get $infos $c] $e] }
        dict set res $c $r
    }
    set t2 [clock milliseconds]
    puts "characterize $corner: [llength $cells] cells, [llength $decks] + [llength $cdecks] decks,\
          [format %.1f [expr {($t1-$t0)/1000.0}]] s + [format %.1f [expr {($t2-$t1)/1000.0}]] s on $jobs jobs"
    return [list $infos $res]
}

proc ch::write_atomic {file text} {
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $file.tmp $file
}

# modes:
#   CORNER OUT.lib CELL...          characterize the cells, write one Liberty
#   -cell CORNER OUT.tcl CELL       characterize one cell, keep its results
#                                   (a Tcl list {info res}) for -merge
#   -merge CORNER OUT.lib RES.tcl...  one Liberty from per-cell results
proc ch::main {argv} {
    set jobs ""; set keep 0; set mode lib; set pos {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        switch -- $a {
            -jobs { incr k; set jobs [lindex $argv $k]; if {![string is integer -strict $jobs] || $jobs < 1} usage }
            -keep { set keep 1 }
            -cell { set mode cell }
            -merge { set mode merge }
            default { lappend pos $a }
        }
    }
    if {[llength $pos] < 3} usage
    set cells [lassign $pos corner out]
    sim::corner $corner
    if {$jobs eq ""} {
        if {[catch {exec nproc} jobs]} { set jobs 2 }
        if {$jobs > 8} { set jobs 8 }
    }
    if {![info exists ::env(NW_BUILD)]} { set ::env(NW_BUILD) $::ch::ROOT/build }
    set ::env(OMP_NUM_THREADS) 1
    switch $mode {
        cell {
            if {[llength $cells] != 1} usage
            lassign [run_cells $corner $cells $jobs] infos res
            set c [lindex $cells 0]
            write_atomic $out [list [dict get $infos $c] [dict get $res $c]]\n
        }
        merge {
            set infos [dict create]; set res [dict create]
            foreach f $cells {
                set fh [open $f]; lassign [read $fh] i r; close $fh
                set c [dict get $i cell]
                if {[dict get $i kind] ne "vref" && [dict get $i corner] ne $corner} { sim::die "$f was characterized at [dict get $i corner], not $corner" 2 }
                dict set infos $c $i; dict set res $c $r
            }
            set names [lsort [dict keys $infos]]
            write_atomic $out [liberty $corner $names $infos $res]
            puts "merged [llength $names] cells -> $out"
        }
        lib {
            set cells [lsort -unique $cells]
            lassign [run_cells $corner $cells $jobs] infos res
            write_atomic $out [liberty $corner $cells $infos $res]
            puts "wrote $out"
        }
    }
}

ch::main $argv
