# Liberty characterizer: ngspice on the Magic extraction with parasitics
# (build/ext/<cell>.pex.spice) -> one Liberty file per corner.
#
# usage: tclsh char/lib/characterize.tcl [-jobs N] CORNER OUT.lib CELL...
#        tclsh char/lib/characterize.tcl -cell CORNER OUT.tcl CELL
#        tclsh char/lib/characterize.tcl -merge CORNER OUT.lib RES.tcl...
#   CORNER  a kit corner name (tt_025C_1v80, ss_100C_1v80, ff_n40C_1v80, ...)
#   -jobs   ngspice runs in parallel (default: nproc, at most 8), each with
#           OMP_NUM_THREADS=1
# needs (per cell): build/ext/<cell>.pex.spice, build/sch/<cell>.spice,
#   verilog/<cell>.v, build/lef/<cell>.lef (area); build/models/<proc>.spice
#   and build/models/spiceinit; iverilog.  A schematic line
#   "* @driver <pin> <cell> <outpin>" also reads build/sch/<cell>.spice.
# Decks and logs: build/char/<corner>/<cell>/ (rewritten every run).
#
# Kinds of cell (ch::kind; a new kind is a new entry there and its procs):
#   vref    "* @vref" in the schematic: V_REF generator, leakage, V_REF an
#           output pin carrying the generator's stated load limit
#   domino  a CLK input and at least one other input: CLK is a clock;
#           rising_edge / falling_edge arcs CLK -> output (evaluate /
#           precharge), combinational_rise|fall arcs data -> output, and
#           non_seq_setup_rising / non_seq_hold_rising checks of each data
#           pin against CLK; CLK min_pulse_width_high/low and min_period
#   comb    everything else with outputs: combinational arcs from each input
#   pending "* @pg <what>" in the schematic, a sequential model, or no
#           outputs: not characterized yet; the Liberty header lists the
#           cell as left out (nothing else is written for it)
#
# Every arc is measured in a steady cycle, never from the DC point: the
# cell is clocked (domino) or its input toggled (comb) for W warm-up cycles
# of period T with a previous vector P, then the measured edge.  W is
# measured per cell (ch::settle); P is, per arc and edge, the vector that
# gives the largest delay at the middle table point (ch::screen).  The grid
# decks start from a snapshot of every node voltage taken at the end of the
# warm-up (one warm-up run per load, the node voltages put back with .ic;
# checked to reproduce a continuous run within 0.1 %).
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
    variable NOM 1      ;# index of the nominal slew / load (warm-up edges, other outputs)
    variable MID 2      ;# index of the screening point (slew and load)
    # constraint tables: slew indices of the related CLK (a domino constraint
    # moves little with CLK's slew: 0.07 ns over 0.02 .. 1.0 ns, linear) and
    # of the constrained data pin (it moves by ~0.7 ns over 0.03 .. 2.0 ns,
    # not linearly: three points)
    variable CIDX_CLK  {0 4}
    variable CIDX_DATA {0 2 4}
    variable CLOAD 1
    # the steady cycle
    variable T 10.0      ;# ns: clock period (domino) / input period (comb), 50 % duty
    variable DOFF 0.5    ;# ns: data change after the precharge (phase) starts
    variable DLATE 0.9   ;# ns: a domino data arc's edge after CLK rises
    variable DEXT 4.0    ;# ns: a domino data arc's measured evaluate is this much longer
    variable SNAPB 0.3   ;# ns: the warm-up snapshot, this long before a cycle starts
    variable SETTLE_MAX 5      ;# cycles simulated to measure settling
    variable SETTLE_TOL 0.005  ;# settled: delay within 0.5 % of its final value
    variable CAPWIN 2.0  ;# ns: pin charge integrated this long after its ramp
    # setup offsets: how long before CLK rises a falling data input crosses
    # 50 %, in units of the CLK -> output delay (negative: after CLK)
    variable SETUP_OFFS {-1.5 -1.0 -0.7 -0.5 -0.35 -0.2 -0.1 0.0 0.2 0.5}
    variable GLITCH 0.10 ;# setup / min pulse criterion: output strays <= 10 % of its level
    variable HOLD_OFFS  {-0.10 0.10 0.25 0.40 0.55 0.70 0.90 1.20}
    variable PUSH 0.10   ;# hold criterion: CLK->out delay pushed out 10 %
    # CLK low widths tried for the minimum precharge (ns)
    variable MPW_LOW {0.2 0.35 0.6 1.0 1.6 2.5 3.6 5.0 8.0}
    variable MPW_WIN 3.0 ;# ns: a false evaluation shows within this after CLK rises
    # ports of a model that are supplies or references, not logic
    variable SUPPLY_PORTS {V_REF VPWRA}
    # ngspice accuracy of every deck
    variable TSTEP 20p
    variable TMAX_CONS 100p   ;# constraint decks (interpolated between offsets anyway)
    variable TMAX_RANK 50p    ;# minimum-pulse decks (thresholds)
    variable TMAX_SCREEN 200p ;# the previous-vector screening (a ranking: 0.2 % against 50p, 30 % faster)
    variable TMAX_SNAP 100p   ;# decks that only keep node voltages (warm-up and approach snapshots)
    variable TMAX_ENERGY 100p ;# decks that measure only energies
    variable RELTOL 0.001
}

proc ch::usage {} { sim::die "usage: tclsh char/lib/characterize.tcl \[-jobs N\] CORNER OUT.lib CELL... | -cell CORNER OUT.tcl CELL | -merge CORNER OUT.lib RES.tcl..." 2 }
proc ch::ns {v} { return [format %.6gn $v] }
proc ch::v {x} { return [format %.6g $x] }
proc ch::read_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- cell facts
# Liberty function of each output from the model's assign statements; an
# output named in another output's expression is replaced by that
# expression (token by token: no regsub replacement text, so "&" stays "&")
proc ch::tokens {e} { return [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*|1'b[01]|[^\sA-Za-z_]} $e] }
# A domino cell's outputs (clk = its clock pin) are written as their
# evaluated value: a top-level "CLK &" factor of the model is dropped (the
# precharged value is the function with every data input low).  With CLK
# in a symmetric function (CLK & A & B) a resizer's pin swapping took CLK
# for a data input (checks/libresize.tcl).
proc ch::functions {vfile outs {clk ""}} {
    set txt [read_file $vfile]
    regsub -all {//[^\n]*} $txt {} txt
    set f [dict create]
    foreach {- o e} [regexp -all -inline {assign\s+(\w+)\s*=\s*([^;]+);} $txt] {
        set toks [tokens [string trim $e]]
        if {$clk ne "" && [lrange $toks 0 1] eq [list $clk &]} {
            set toks [lrange $toks 2 end]
            # (X) -> X when the parentheses enclose everything
            if {[lindex $toks 0] eq "(" && [lindex $toks end] eq ")"} {
                set depth 0; set whole 1
                for {set j 0} {$j < [llength $toks] - 1} {incr j} {
                    set t [lindex $toks $j]
                    if {$t eq "("} { incr depth } elseif {$t eq ")"} { incr depth -1 }
                    if {$depth == 0} { set whole 0; break }
                }
                if {$whole} { set toks [lrange $toks 1 end-1] }
            }
        }
        dict set f $o $toks
    }
    set out [dict create]
    foreach o $outs {
        if {![dict exists $f $o]} { sim::die "$vfile: no assign for output $o" 2 }
        set toks [dict get $f $o]
        for {set k 0} {$k < 4} {incr k} {
            set nt {}
            foreach t $toks {
                if {$t ne $o && [dict exists $f $t] && $t in $outs} { lappend nt ( {*}[dict get $f $t] ) } else { lappend nt $t }
            }
            set toks $nt
        }
        foreach t $toks {
            if {$t in $outs} { sim::die "$vfile: output $o depends on output $t circularly" 2 }
            if {$clk ne "" && $t eq $clk} { sim::die "$vfile: output $o of a domino cell: $clk is not a top-level factor (\"$clk & ...\")" 2 }
        }
        set e ""
        foreach t $toks {
            switch -- $t {
                ~ { set t ! }
                1'b1 { set t 1 }
                1'b0 { set t 0 }
            }
            if {[regexp {^[A-Za-z_0-9]} $t] && [regexp {[A-Za-z_0-9)]$} $e]} { append e " " }
            if {$t in {& | ^}} { append e " $t " } else { append e $t }
        }
        regsub -all {\s+} [string trim $e] { } e
        dict set out $o $e
    }
    return $out
}

# devices of a schematic: {name d g s b model} per X line
proc ch::sch_devices {sch} {
    set out {}
    foreach line [split [read_file $sch] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $w 0]] && [string match sky130_fd_pr__* [lindex $w 5]]} { lappend out [lrange $w 0 5] }
    }
    return $out
}

# the kind of a cell (see the head of this file)
proc ch::kind {schtxt vtxt ins outs} {
    if {[regexp -line {^\*\s*@vref\s*$} $schtxt]} { return vref }
    if {[regexp -line {^\*\s*@pg\s+(\S+)} $schtxt -> what]} { return [list pending "power-gating cell ($what)"] }
    if {[regexp {\malways\M} $vtxt]} { return [list pending "sequential model"] }
    if {![llength $outs]} { return [list pending "no logic outputs"] }
    if {"CLK" in $ins && [llength $ins] > 1} { return domino }
    return comb
}

proc ch::cell_info {cell corner work} {
    variable ROOT; variable SUPPLY_PORTS
    set B [file normalize $::env(NW_BUILD)]
    set pex $B/ext/$cell.pex.spice; set sch $B/sch/$cell.spice
    set vf $ROOT/verilog/$cell.v;   set lef $B/lef/$cell.lef
    foreach f [list $pex $sch $vf $lef] { if {![file exists $f]} { sim::die "characterize $cell: missing $f" 2 } }
    set i [dict create cell $cell pex $pex corner $corner]
    # port order of the extracted subcircuit, and its internal nodes
    set txt [read_file $pex]; regsub -all {\n\+} $txt { } txt
    if {![regexp -line "^\\.subckt $cell (.*)\$" $txt -> plist]} { sim::die "no .subckt $cell in $pex" 2 }
    set ports [regexp -all -inline {\S+} $plist]
    dict set i ports $ports
    set nodes {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [lindex $w 0]] {
            X* { set nn [lrange $w 1 4] }
            C* - R* { set nn [lrange $w 1 2] }
            default { continue }
        }
        foreach n $nn { if {$n ni $ports && $n ne "0"} { lappend nodes $n } }
    }
    dict set i nodes [lsort -unique $nodes]
    set pg {}
    foreach p {VGND VNB VPB VPWR VPWRA} { if {$p in $ports} { lappend pg $p } }
    dict set i pg $pg
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [read_file $lef] -> w h]} { sim::die "no SIZE in $lef" 2 }
    dict set i area [format %.4f [expr {$w*$h}]]
    set schtxt [read_file $sch]
    set vtxt [read_file $vf]; regsub -all {//[^\n]*} $vtxt {} vtxt
    set ins {}; set outs {}; set sup {}
    foreach {d n} [sim::verilog_ports $vf] {
        if {$n in $SUPPLY_PORTS} { lappend sup $n; continue }
        if {$d eq "input"} { lappend ins $n } else { lappend outs $n }
    }
    foreach p [concat $ins $outs] { if {$p ni $ports} { sim::die "characterize $cell: model pin $p not in $pex" 2 } }
    # clamp gates on V_REF (its fanout_load)
    set g 0
    foreach d [sch_devices $sch] { if {[lindex $d 2] eq "V_REF"} { incr g } }
    dict set i vref_gates $g
    dict set i vref_in [expr {"V_REF" in $sup && "V_REF" in $ports}]
    set k [kind $schtxt $vtxt $ins $outs]
    dict set i kind [lindex $k 0]
    # "* @status <text>" in the schematic: carried into the cell's group
    set st ""; regexp -line {^\*\s*@status\s+(.*\S)\s*$} $schtxt -> st
    dict set i status $st
    if {[lindex $k 0] eq "pending"} { dict set i why [lindex $k 1]; return $i }
    if {[lindex $k 0] eq "vref"} {
        # "* @vref <corner> <lo> <hi> <gates>": the stated limit in clamp gates
        set lim ""
        foreach {- c lo hi n} [regexp -all -inline -line {^\*[ \t]*@vref[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\d+)} $schtxt] {
            if {$c eq $corner || $lim eq ""} { set lim $n }
        }
        if {$lim eq ""} { sim::die "$sch: no \"@vref <corner> <lo> <hi> <gates>\" line (the load limit)" 2 }
        dict set i vref_limit $lim
        # "* @vrefload <cell> <n>": the limit as the load it was measured with
        if {[regexp -line {^\*[ \t]*@vrefload[ \t]+(\S+)[ \t]+(\d+)} $schtxt -> rc rn]} { dict set i vref_load [list $rc $rn] }
        dict set i ins {}; dict set i outs {}
        return $i
    }
    set ins [lsort $ins]; set outs [lsort $outs]
    dict set i ins $ins; dict set i outs $outs
    dict set i data [expr {[dict get $i kind] eq "domino" ? [lsearch -all -inline -not -exact $ins CLK] : $ins}]
    dict set i func [functions $vf $outs [expr {[dict get $i kind] eq "domino" ? "CLK" : ""}]]
    dict set i tt [sim::truth_table $cell $vf $ins $outs $work]
    # drive: the _<n> suffix scales the load axis
    set drive 1; regexp {_(\d+)$} $cell -> drive
    # load axis of each output: the base loads x drive, or x a factor stated
    # in the schematic ("* @loadscale <pin> <factor>", e.g. for a precharge
    # node that is only meant to drive one gate input)
    set ls [dict create]
    foreach o $outs { dict set ls $o $drive }
    foreach {- o f} [regexp -all -inline -line {^\*\s*@loadscale\s+(\S+)\s+(\S+)} $schtxt] {
        if {$o ni $outs} { sim::die "$sch: @loadscale names $o, not an output" 2 }
        dict set ls $o $f
    }
    dict set i lscale $ls
    # signal levels: "@swing <pin> <corner> <lo> <hi>" (outputs: the low
    # end), "@vih <corner> <v>" (data inputs), "@driver <pin> <cell> <out>"
    # (that input's level is the driver's stated output level)
    lassign [sim::corner $corner] proc temp vdd
    set lv [dict create]; set note [dict create]
    foreach o $outs {
        lassign [out_level $sch $o $corner $vdd] v n
        dict set lv $o $v
        if {$n ne ""} { dict set note $o $n }
    }
    set hdr [sim::header $sch]
    set drv [dict create]
    foreach {- p c o} [regexp -all -inline -line {^\*\s*@driver\s+(\S+)\s+(\S+)\s+(\S+)} $schtxt] {
        if {$p ni $ins} { sim::die "$sch: @driver names $p, not an input" 2 }
        dict set drv $p [list $c $o]
    }
    foreach p $ins {
        dict set lv $p $vdd
        if {$p eq "CLK" && [dict get $i kind] eq "domino"} continue
        if {[dict exists $drv $p]} {
            lassign [dict get $drv $p] c o
            set dsch $B/sch/$c.spice
            if {![file exists $dsch]} { sim::die "$sch: @driver $p names $c, whose schematic $dsch is missing" 2 }
            lassign [out_level $dsch $o $corner $vdd] v n
            dict set lv $p $v
            dict set note $p "level of $c $o[expr {$n ne "" ? " ($n)" : ""}]"
            continue
        }
        if {![dict exists $hdr vih]} continue
        if {[dict exists $hdr vih $corner]} { dict set lv $p [dict get $hdr vih $corner] } else {
            dict set lv $p [lindex [lsort -real [dict values [dict get $hdr vih]]] 0]
            dict set note $p "no @vih for $corner: lowest stated"
        }
    }
    dict set i level $lv; dict set i lvnote $note
    return $i
}
# the stated level of output o of a schematic at a corner: {level note}
proc ch::out_level {sch o corner vdd} {
    set hdr [sim::header $sch]
    if {![dict exists $hdr swing $o]} { return [list $vdd ""] }
    if {[dict exists $hdr swing $o $corner]} { return [list [lindex [dict get $hdr swing $o $corner] 0] ""] }
    set lo {}; dict for {c b} [dict get $hdr swing $o] { lappend lo [lindex $b 0] }
    return [list [lindex [lsort -real $lo] 0] "no @swing for $corner: lowest stated"]
}

# output word (string of bits in outs order) for an input assignment dict
proc ch::eval {info asg} {
    set w ""
    foreach p [dict get $info ins] { append w [dict get $asg $p] }
    return [dict get $info tt $w]
}
proc ch::outbit {info asg o} { return [string index [eval $info $asg] [lsearch -exact [dict get $info outs] $o]] }

# all assignments of `pins` (dicts pin -> bit), fewest ones first
proc ch::assignments {pins} {
    set n [llength $pins]; set all {}
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set a {}; set ones 0; set k 0
        foreach p $pins { set b [expr {($v >> ($n-1-$k)) & 1}]; lappend a $p $b; incr ones $b; incr k }
        lappend all [list $ones $v $a]
    }
    return [lmap x [lsort -integer -index 0 [lsort -integer -index 1 $all]] {lindex $x 2}]
}
# a vector as text: "A=1 B=0"
proc ch::vtext {asg} { return [join [lmap {p b} $asg {string cat $p = $b}] " "] }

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
# outputs that change when the inputs go from assignment a to b
proc ch::switching {info a b} {
    set out {}
    foreach o [dict get $info outs] { if {[outbit $info $a $o] != [outbit $info $b $o]} { lappend out $o } }
    return $out
}
# of outputs switching together, the one that carries the event's energy:
# the largest load axis, then the first by name
proc ch::primary {info outs} {
    set best ""
    foreach o [lsort $outs] {
        if {$best eq "" || [dict get $info lscale $o] > [dict get $info lscale $best]} { set best $o }
    }
    return $best
}
# a data vector (domino: without CLK) whose evaluation switches no output
proc ch::quiet_vector {info} {
    foreach a [assignments [dict get $info data]] {
        if {[eval $info [dict merge $a {CLK 0}]] eq [eval $info [dict merge $a {CLK 1}]]} { return $a }
    }
    sim::die "[dict get $info cell]: every data vector switches an output when CLK rises" 2
}

# ---------------------------------------------------------------- decks
proc ch::vdd {info} { return [lindex [sim::corner [dict get $info corner]] 2] }
proc ch::deck_head {info title} {
    variable RELTOL
    lassign [sim::corner [dict get $info corner]] proc temp vdd
    return "* [dict get $info cell] [dict get $info corner]: $title\n.include [sim::models $proc]\n.include [dict get $info pex]\n.temp $temp\n.options reltol=$RELTOL\n"
}
# tmax: the largest time step ("" = TSTEP); the constraint decks, whose
# results are interpolated between offsets anyway, take a coarser one
proc ch::deck_end {tstop meas {tmax ""}} {
    variable TSTEP
    set tm [expr {$tmax eq "" ? "" : " 0 $tmax"}]
    return ".tran $TSTEP [ns $tstop]$tm\n.control\nrun\n${meas}.endc\n.end\n"
}
# node names of instance k: a port's node, an internal node
proc ch::pnode {p k} { return "[string tolower $p]_$k" }
proc ch::inode {n k} { return "x$k.[string tolower $n]" }
# instance k: one supply source s<k> for VPWR, VPB, VPWRA (and V_REF unless
# vref = 0: then V_REF is node vref_<k> with a source of its own)
proc ch::inst {info k {vref 1}} {
    set vdd [vdd $info]
    set nodes {}
    foreach p [dict get $info ports] {
        switch -- $p {
            VGND - VNB { lappend nodes 0 }
            VPWR - VPB - VPWRA { lappend nodes s$k }
            V_REF { lappend nodes [expr {$vref ? "s$k" : [pnode V_REF $k]}] }
            default { lappend nodes [pnode $p $k] }
        }
    }
    return "X$k [join $nodes] [dict get $info cell]\nVs$k s$k 0 $vdd\n"
}
# a PWL source: initial level v0, then edges {start ramp level} in time order
proc ch::src {name node v0 edges} {
    set s "V$name $node 0 PWL(0 $v0"
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t0 r v
        if {$v == $v0} continue
        append s " [ns $t0] $v0 [ns [expr {$t0 + $r}]] $v"
        set v0 $v
    }
    return "$s)\n"
}
proc ch::slews {info p} {
    return [expr {[dict get $info level $p] == [vdd $info] ? $::ch::SLEWS_FS : $::ch::SLEWS_RS}]
}
proc ch::stag {info p} { return [expr {[slews $info $p] eq $::ch::SLEWS_FS ? "fs" : "rs"}] }
proc ch::ramp {slew} { return [expr {$slew / 0.6}] }
proc ch::nomramp {info p} { return [ramp [lindex [slews $info $p] $::ch::NOM]] }
proc ch::xdir {rf} { return [expr {$rf eq "rise" ? "RISE" : "FALL"}] }
proc ch::loads {info o} { variable LOADS; set f [dict get $info lscale $o]; return [lmap c $LOADS {expr {$c * $f}}] }
proc ch::xname {f} { return "x[string map {. p} [format %g $f]]" }
proc ch::lev {info p b} { return [expr {$b ? [dict get $info level $p] : 0}] }

# Input waveforms of a domino instance.  cycles: data vectors (dicts); start
# "dc": t = 0 is the DC point (CLK low, data = the first vector) and cycle
# k starts at k T; start "snap": t = 0 is SNAPB before cycle 0, CLK high and
# data = prev (the state of the warm-up snapshot).  Cycle k: CLK falls at
# its start tk (not cycle 0 from dc), the data change at tk + DOFF, CLK
# rises at tk + T/2; after the last cycle CLK falls again (the closing
# precharge) and the deck ends T/2 later.  CLK edges of the last cycle on
# (its opening fall, its rise, the closing fall) take ramp rc, earlier ones
# the nominal ramp.  late {pin ramp}: in the last cycle that pin is low
# until CLK rise + DLATE, then rises with that ramp, and falls DOFF into the
# closing precharge.  Returns {sources times}, times a dict: tr (the last
# CLK rise starts), tf (the closing fall starts), tl (the late edge starts),
# tend; every time is where a ramp starts.  ext lengthens the last evaluate
# (a late data edge at the slowest slew needs more than T/2 - DLATE).
proc ch::dom_waves {info k cycles start prev rc {late {}} {ext 0}} {
    variable T; variable DOFF; variable DLATE; variable SNAPB
    set vdd [vdd $info]
    set tb [expr {$start eq "dc" ? 0.0 : $SNAPB}]
    set n [llength $cycles]
    set cur [expr {$start eq "dc" ? [lindex $cycles 0] : $prev}]
    set data [dict get $info data]
    set rnom [nomramp $info CLK]
    set clk0 [expr {$start eq "dc" ? 0 : $vdd}]; set ce {}
    foreach p $data { set E($p) {} }
    lassign $late lp lr
    for {set j 0} {$j < $n} {incr j} {
        set tk [expr {$tb + $j*$T}]
        set r [expr {$j == $n-1 ? $rc : $rnom}]
        if {!($j == 0 && $start eq "dc")} { lappend ce [list $tk $r 0] }
        set vec [lindex $cycles $j]
        if {$j == $n-1 && $lp ne ""} { dict set vec $lp 0 }
        foreach p $data {
            if {[dict get $vec $p] != [dict get $cur $p]} { lappend E($p) [list [expr {$tk + $DOFF}] [nomramp $info $p] [lev $info $p [dict get $vec $p]]] }
        }
        set cur $vec
        lappend ce [list [expr {$tk + $T/2}] $r $vdd]
    }
    set tr [expr {$tb + ($n-1)*$T + $T/2}]
    set tf [expr {$tb + $n*$T + $ext}]
    lappend ce [list $tf $rc 0]
    set tl ""
    if {$lp ne ""} {
        set tl [expr {$tr + $DLATE}]
        lappend E($lp) [list $tl $lr [lev $info $lp 1]] [list [expr {$tf + $DOFF}] $lr 0]
    }
    set first [expr {$start eq "dc" ? [lindex $cycles 0] : $prev}]
    set s [src clk_$k [pnode CLK $k] $clk0 $ce]
    foreach p $data { append s [src [pnode $p $k] [pnode $p $k] [lev $info $p [dict get $first $p]] $E($p)] }
    return [list $s [dict create tr $tr tf $tf tl $tl tend [expr {$tf + $T/2}]]]
}
# Input waveforms of a combinational instance.  phases: input vectors, each
# lasting T/2; start "dc": phase 0 from t = 0 (the DC point); "snap": t = 0
# is SNAPB before phase 0, inputs = prev.  The last phase's edges take the
# ramp of rel (rr), others the nominal ramp.  Returns {sources times}:
# tm (the last phase starts), tend (T/2 + ext later: ext lengthens the
# measured phase, as a domino data arc's evaluate).
proc ch::comb_waves {info k phases start prev rel rr {ext 0}} {
    variable T; variable SNAPB
    set tb [expr {$start eq "dc" ? 0.0 : $SNAPB}]
    set n [llength $phases]
    set cur [expr {$start eq "dc" ? [lindex $phases 0] : $prev}]
    set first $cur
    foreach p [dict get $info ins] { set E($p) {} }
    for {set j 0} {$j < $n} {incr j} {
        set tj [expr {$tb + $j*$T/2}]
        set vec [lindex $phases $j]
        foreach p [dict get $info ins] {
            if {[dict get $vec $p] == [dict get $cur $p]} continue
            set r [expr {$j == $n-1 && $p eq $rel ? $rr : [nomramp $info $p]}]
            lappend E($p) [list $tj $r [lev $info $p [dict get $vec $p]]]
        }
        set cur $vec
    }
    set s ""
    foreach p [dict get $info ins] { append s [src [pnode $p $k] [pnode $p $k] [lev $info $p [dict get $first $p]] $E($p)] }
    set tm [expr {$tb + ($n-1)*$T/2}]
    return [list $s [dict create tm $tm tend [expr {$tm + $T/2 + $ext}]]]
}
# output loads of instance k: dict out -> pF (missing outputs: the nominal load)
proc ch::out_loads {info k cl} {
    set s ""
    foreach o [dict get $info outs] {
        set c [expr {[dict exists $cl $o] ? [dict get $cl $o] : [lindex [loads $info $o] $::ch::NOM]}]
        append s "Cl[pnode $o $k] [pnode $o $k] 0 [v $c]p\n"
    }
    return $s
}
# measurements: delay (50 % of each pin's level) and 20-80 % transition of
# output o after the edge of pin p starting at t0; supply charge of
# instance k in [a, b]; a pin source's charge in [a, b]
proc ch::meas_arc {tag info k p prf o orf t0} {
    set vp [dict get $info level $p]; set vo [dict get $info level $o]
    set n [pnode $p $k]; set m [pnode $o $k]
    set td [ns [expr {$t0 - 0.001}]]
    set lo [expr {$orf eq "rise" ? 0.2 : 0.8}]; set hi [expr {$orf eq "rise" ? 0.8 : 0.2}]
    append s "meas tran ${tag}d_$k TRIG v($n) VAL=[v [expr {0.5*$vp}]] TD=$td [xdir $prf]=1 TARG v($m) VAL=[v [expr {0.5*$vo}]] TD=$td [xdir $orf]=1\n"
    append s "meas tran ${tag}t_$k TRIG v($m) VAL=[v [expr {$lo*$vo}]] TD=$td [xdir $orf]=1 TARG v($m) VAL=[v [expr {$hi*$vo}]] TD=$td [xdir $orf]=1\n"
    return $s
}
proc ch::meas_q {tag k a b} { return "meas tran ${tag}q_$k INTEG i(vs$k) FROM=[ns $a] TO=[ns $b]\n" }
proc ch::meas_pinq {tag src a b} { return "meas tran $tag INTEG i(v$src) FROM=[ns $a] TO=[ns $b]\n" }
# the voltage of every internal node and output of instance k at time t
proc ch::meas_snap {info k t} {
    set s ""; set j 0
    foreach n [dict get $info nodes] { append s "meas tran sn${j}_$k FIND v([inode $n $k]) AT=[ns $t]\n"; incr j }
    foreach o [dict get $info outs] { append s "meas tran so[lsearch [dict get $info outs] $o]_$k FIND v([pnode $o $k]) AT=[ns $t]\n" }
    return $s
}
proc ch::snap_result {info r k f} {
    set out [dict create]; set j 0
    foreach n [dict get $info nodes] { dict set out i:$n [need $r sn${j}_$k $f]; incr j }
    set j 0
    foreach o [dict get $info outs] { dict set out o:$o [need $r so${j}_$k $f]; incr j }
    return $out
}
# .ic lines that put a snapshot back on instance k
proc ch::ic {snap k} {
    set s ".ic"; set n 0
    dict for {key val} $snap {
        lassign [split $key :] t name
        append s " v([expr {$t eq "i" ? [inode $name $k] : [pnode $name $k]}])=[v $val]"
        if {[incr n] % 8 == 0} { append s "\n+" }
    }
    return "[string trimright $s "\n+"]\n"
}

# ---------------------------------------------------------------- jobs
proc ch::write_deck {dir name text} {
    set f $dir/$name.sp
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc ch::run_jobs {decks jobs} {
    variable running 0; variable queue $decks
    if {![llength $decks]} return
    proc start_next {} {
        variable running; variable queue
        while {$running < $::ch::JOBS && [llength $queue]} {
            set f [lindex $queue 0]; set queue [lrange $queue 1 end]
            set n [file tail $f]
            set fh [open [list | sh -c "OMP_NUM_THREADS=1 exec '$::env(NW_ROOT)/checks/ngspice.sh' '$f'"] r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list ::ch::done $fh $f]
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
        incr running -1
        start_next
    }
    set ::ch::JOBS $jobs
    set ::ch::alldone 0
    start_next
    if {!$::ch::alldone} { vwait ::ch::alldone }
}
# measured values of a finished deck: dict name -> value
proc ch::results {f} {
    if {![file exists $f.log]} { sim::die "ngspice left no log for $f" }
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

# ---------------------------------------------------------------- arcs
# Every arc of a cell with its edges; an edge: dict in (the related pin's
# edge), out (the output's), type (timing_type).  Keys: pin out sense asg
# kind (clk | data | comb) edges.
proc ch::arcs {info} {
    set out {}
    set kind [dict get $info kind]
    foreach o [dict get $info outs] {
        if {$kind eq "domino"} {
            set a [arc $info CLK $o {}]
            if {$a eq ""} { sim::die "[dict get $info cell]: CLK does not switch $o" 2 }
            lassign $a sense asg
            lassign [odirs $info CLK $o $asg] r1 r2
            lappend out [dict create pin CLK out $o sense $sense asg $asg kind clk edges \
                [dict create a [dict create in rise out $r1 type rising_edge] b [dict create in fall out $r2 type falling_edge]]]
            foreach p [dict get $info data] {
                set a [arc $info $p $o {CLK 1}]
                if {$a eq ""} continue
                lassign $a sense asg
                lassign [odirs $info $p $o $asg] r1 r2
                lappend out [dict create pin $p out $o sense $sense asg $asg kind data edges \
                    [dict create a [dict create in rise out $r1 type combinational_$r1]]]
            }
        } else {
            foreach p [dict get $info ins] {
                set a [arc $info $p $o {}]
                if {$a eq ""} continue
                lassign $a sense asg
                lassign [odirs $info $p $o $asg] r1 r2
                lappend out [dict create pin $p out $o sense $sense asg $asg kind comb edges \
                    [dict create a [dict create in rise out $r1 type combinational] b [dict create in fall out $r2 type combinational]]]
            }
        }
    }
    return $out
}
# the output's direction when p rises, and when it falls (side inputs asg)
proc ch::odirs {info p o asg} {
    set y0 [outbit $info [dict merge $asg [list $p 0]] $o]
    set y1 [outbit $info [dict merge $asg [list $p 1]] $o]
    return [expr {$y1 > $y0 ? {rise fall} : {fall rise}}]
}
proc ch::datavec {info asg} {
    set v [dict create]
    foreach p [dict get $info data] { dict set v $p [dict get $asg $p] }
    return $v
}
# the previous vectors a screening tries: every data vector (domino), every
# input vector (comb)
proc ch::candidates {info} { return [assignments [dict get $info data]] }
# the two input states of a comb arc edge: {S0 S1}
proc ch::comb_states {a e} {
    set b [expr {$e eq "a" ? 1 : 0}]
    return [list [dict merge [dict get $a asg] [list [dict get $a pin] [expr {!$b}]]] [dict merge [dict get $a asg] [list [dict get $a pin] $b]]]
}

# one instance of an arc edge after a warm-up: stimulus text and times.
# from: "dc" (W cycles of prev simulated in the deck) or "snap" (the deck
# starts at the warm-up snapshot of prev); slew: the related pin's slew.
proc ch::arc_inst {info k a e prev from W slew} {
    set p [dict get $a pin]
    set r [ramp $slew]
    if {$from eq "near"} { return [near_inst $info $k $a $r] }
    switch [dict get $a kind] {
        clk {
            set V [datavec $info [dict get $a asg]]
            set cyc [expr {$from eq "dc" ? [concat [lrepeat $W $prev] [list $V]] : [list $V]}]
            lassign [dom_waves $info $k $cyc $from $prev $r] s t
            dict set t te [expr {$e eq "a" ? [dict get $t tr] : [dict get $t tf]}]
        }
        data {
            set V [datavec $info [dict merge [dict get $a asg] [list $p 1]]]
            set cyc [expr {$from eq "dc" ? [concat [lrepeat $W $prev] [list $V]] : [list $V]}]
            lassign [dom_waves $info $k $cyc $from $prev [nomramp $info CLK] [list $p $r] $::ch::DEXT] s t
            dict set t te [dict get $t tl]
        }
        comb {
            lassign [comb_states $a $e] S0 S1
            set ph {}
            if {$from eq "dc"} { for {set j 0} {$j < $W} {incr j} { lappend ph $prev $S0 } }
            lappend ph $S1
            # the measured phase lengthened like a domino data arc's evaluate
            lassign [comb_waves $info $k $ph $from $S0 $p $r $::ch::DEXT] s t
            dict set t te [dict get $t tm]
        }
    }
    return [list $s $t]
}
# A domino arc from its approach snapshot, taken SNAPB before the measured
# edge (the warm-up and the measured cycle's precharge already simulated):
# clk: CLK low, data V; CLK rises at SNAPB and falls T/2 later (ramp r).
# data: CLK high, the pin low; it rises at SNAPB (ramp r); CLK falls when
# the (lengthened) evaluate ends.
proc ch::near_inst {info k a r} {
    variable T; variable SNAPB; variable DLATE; variable DEXT
    set vdd [vdd $info]
    set p [dict get $a pin]
    set s ""
    if {[dict get $a kind] eq "clk"} {
        set V [datavec $info [dict get $a asg]]
        set tr $SNAPB; set tf [expr {$SNAPB + $T/2}]
        append s [src clk_$k [pnode CLK $k] 0 [list [list $tr $r $vdd] [list $tf $r 0]]]
        foreach q [dict get $info data] { append s "V[pnode $q $k] [pnode $q $k] 0 [lev $info $q [dict get $V $q]]\n" }
        set t [dict create tr $tr tf $tf te $tr tend [expr {$tf + $T/2}]]
    } else {
        set V [datavec $info [dict merge [dict get $a asg] [list $p 0]]]
        set tl $SNAPB; set tf [expr {$SNAPB - $DLATE + $T/2 + $DEXT}]
        append s [src clk_$k [pnode CLK $k] $vdd [list [list $tf [nomramp $info CLK] 0]]]
        foreach q [dict get $info data] {
            if {$q eq $p} { append s [src [pnode $q $k] [pnode $q $k] 0 [list [list $tl $r [lev $info $q 1]]]]; continue }
            append s "V[pnode $q $k] [pnode $q $k] 0 [lev $info $q [dict get $V $q]]\n"
        }
        set t [dict create tl $tl tf $tf te $tl tend [expr {$tf + $T/2}]]
    }
    return [list $s $t]
}
# the warm-up of an arc edge with previous vector prev: {key phases/cycles}
# -- arcs with the same key share one warm-up run
proc ch::warm_key {info a e prev} {
    if {[dict get $a kind] eq "comb"} {
        lassign [comb_states $a $e] S0 S1
        return "[dict get $a out]|[vtext $prev]|[vtext $S0]"
    }
    return "[dict get $a out]|[vtext $prev]"
}
proc ch::warm_inst {info k a e prev W} {
    variable T; variable SNAPB
    if {[dict get $a kind] eq "comb"} {
        lassign [comb_states $a $e] S0 S1
        set ph {}
        for {set j 0} {$j < $W} {incr j} { lappend ph $prev $S0 }
        lassign [comb_waves $info $k $ph dc {} "" 0] s t
    } else {
        lassign [dom_waves $info $k [lrepeat $W $prev] dc {} [nomramp $info CLK]] s t
    }
    return [list $s [expr {$W*$T - $SNAPB}]]
}

# ---------------------------------------------------------------- phase 1: settling, leakage, V_REF
# Settling: the first arc's first edge at the nominal point, (a) with its
# own vector every cycle for SETTLE_MAX + 1 cycles, each cycle measured,
# and (b, domino) after k = 1 .. SETTLE_MAX - 1 quiet cycles.  W = the
# fewest warm-up cycles after which every later cycle's delay stays within
# SETTLE_TOL of the last one, in both; at least 1.
proc ch::settle_plan {info dir res} {
    variable SETTLE_MAX; variable T; variable NOM
    set jobs {}
    lappend jobs [list [write_deck $dir leak [leak_deck $info]] leak_parse {}]
    if {[dict get $info vref_in] && [dict get $info kind] ne "vref"} { lappend jobs [list [write_deck $dir vrefcap [vrefcap_deck $info]] vrefcap_parse {}] }
    if {[dict get $info kind] ni {domino comb}} { return $jobs }
    set a [lindex [arcs $info] 0]
    set o [dict get $a out]; set p [dict get $a pin]
    set M [expr {$SETTLE_MAX + 1}]
    set d [deck_head $info "settling of $p -> $o"]
    set m ""
    set slew [lindex [slews $info $p] $NOM]
    set cl [dict create $o [lindex [loads $info $o] $NOM]]
    set prf [dict get $a edges a in]; set orf [dict get $a edges a out]
    if {[dict get $info kind] eq "domino"} {
        set V [datavec $info [dict get $a asg]]
        lassign [dom_waves $info 0 [lrepeat $M $V] dc {} [ramp $slew]] s t
        append d [inst $info 0] $s [out_loads $info 0 $cl]
        for {set j 0} {$j < $M} {incr j} { append m [meas_arc a$j $info 0 $p $prf $o $orf [expr {$j*$T + $T/2}]] }
        set Q [quiet_vector $info]
        for {set k 1} {$k < $M - 1} {incr k} {
            lassign [dom_waves $info $k [concat [lrepeat $k $Q] [list $V]] dc {} [ramp $slew]] s t
            append d [inst $info $k] $s [out_loads $info $k $cl]
            append m [meas_arc b $info $k $p $prf $o $orf [dict get $t tr]]
        }
        set tstop [expr {$M*$T + 0.5}]
    } else {
        lassign [comb_states $a a] S0 S1
        # every edge at the nominal slew
        set s ""
        foreach q [dict get $info ins] {
            set E {}
            for {set j 0} {$j < $M} {incr j} {
                if {[dict get $S0 $q] != [dict get $S1 $q]} {
                    lappend E [list [expr {$j*$T + $T/2}] [ramp $slew] [lev $info $q [dict get $S1 $q]]] [list [expr {($j+1)*$T}] [ramp $slew] [lev $info $q [dict get $S0 $q]]]
                }
            }
            append s [src [pnode $q 0] [pnode $q 0] [lev $info $q [dict get $S0 $q]] $E]
        }
        append d [inst $info 0] $s [out_loads $info 0 $cl]
        for {set j 0} {$j < $M} {incr j} { append m [meas_arc a$j $info 0 $p $prf $o $orf [expr {$j*$T + $T/2}]] }
        set tstop [expr {$M*$T}]
    }
    lappend jobs [list [write_deck $dir settle "$d[deck_end $tstop $m]"] settle_parse [list $M [dict get $info kind]]]
    return $jobs
}
proc ch::settle_parse {info res f ctx} {
    variable SETTLE_TOL
    lassign $ctx M kind
    set r [results $f]
    set A {}
    for {set j 0} {$j < $M} {incr j} { lappend A [need $r a${j}d_0 $f] }
    set WA [settled $A]
    set B {}; set WB 0
    if {$kind eq "domino"} {
        for {set k 1} {$k < $M - 1} {incr k} { lappend B [need $r bd_$k $f] }
        set WB [expr {[settled $B] + 1}]
    }
    set W [expr {max(1, $WA, $WB)}]
    dict set res W $W
    dict set res settle [dict create own [lmap x $A {format %.4f [expr {$x*1e9}]}] after_quiet [lmap x $B {format %.4f [expr {$x*1e9}]}] tol $SETTLE_TOL \
        limit [expr {$W >= $M - 1}]]
    if {$W >= $M - 1} { puts stderr "newswing: [dict get $info cell]: delays not settled within $M cycles (tolerance $SETTLE_TOL): using W = $W" }
    return $res
}
# index of the first element after which all stay within SETTLE_TOL of the last
proc ch::settled {l} {
    set last [lindex $l end]
    set n [llength $l]
    for {set j $n} {$j > 0} {incr j -1} {
        if {abs([lindex $l [expr {$j-1}]] - $last) > $::ch::SETTLE_TOL * abs($last)} break
    }
    return $j
}

# leakage: one instance per input state, DC operating point
proc ch::leak_deck {info} {
    set d [deck_head $info "leakage per input state"]
    set k 0; set m ""
    foreach a [leak_states $info] {
        append d [inst $info $k] [static_inputs $info $k $a {}]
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
proc ch::static_inputs {info k asg skip} {
    set s ""
    foreach p [dict get $info ins] {
        if {$p in $skip} continue
        append s "V[pnode $p $k] [pnode $p $k] 0 [lev $info $p [dict get $asg $p]]\n"
    }
    return $s
}
proc ch::leak_parse {info res f ctx} {
    set vdd [vdd $info]
    set log [read_file $f.log]
    set out {}; set k 0
    foreach a [leak_states $info] {
        if {![regexp -nocase "i\\(vs$k\\)\\s*=\\s*(\\S+)" $log -> i]} { sim::die "no leakage current $k in $f.log" }
        lappend out [list $a [expr {-$i * $vdd * 1e9}]]   ;# nW
        incr k
    }
    dict set res leak $out
    return $res
}
# V_REF input capacitance: V_REF on a source of its own stepping from 0.9
# VDD to VDD (0.1 ns ramp), the cell precharging with a quiet vector;
# C = charge / step over the ramp plus CAPWIN
proc ch::vrefcap_deck {info} {
    variable CAPWIN
    set vdd [vdd $info]
    set d [deck_head $info "V_REF capacitance"]
    set asg [dict create]
    foreach p [dict get $info ins] { dict set asg $p 0 }
    append d [inst $info 0 0] [static_inputs $info 0 $asg {}] [out_loads $info 0 {}]
    append d "Vv_ref_0 [pnode V_REF 0] 0 PWL(0 [v [expr {0.9*$vdd}]] 1n [v [expr {0.9*$vdd}]] 1.1n $vdd)\n"
    set m [meas_pinq cvref v_ref_0 0.99 [expr {1.1 + $CAPWIN}]]
    return "$d[deck_end [expr {1.2 + $CAPWIN}] $m]"
}
proc ch::vrefcap_parse {info res f ctx} {
    set r [results $f]
    dict set res vrefcap [expr {-[need $r cvref $f] / (0.1*[vdd $info]) * 1e12}]
    return $res
}

# ---------------------------------------------------------------- phase 2: previous vectors, CLK power
# Screening: every arc edge at the middle table point after W cycles of
# each candidate previous vector; the vector with the largest delay is the
# edge's previous vector.
proc ch::swarm_plan {info dir res} {
    variable MID; variable T; variable SNAPB
    set jobs {}
    if {[dict get $info kind] ne "domino"} { return $jobs }
    set W [dict get $res W]
    # warm-ups of every candidate previous vector, per output, at the middle load
    set d [deck_head $info "screening warm-ups"]
    set m ""; set k 0; set map {}
    foreach o [dict get $info outs] {
        foreach P [candidates $info] {
            lassign [dom_waves $info $k [lrepeat $W $P] dc {} [nomramp $info CLK]] s t
            append d [inst $info $k] $s [out_loads $info $k [dict create $o [lindex [loads $info $o] $MID]]]
            append m [meas_snap $info $k [expr {$W*$T - $SNAPB}]]
            lappend map [list s|$o|[vtext $P] [list $k]]
            incr k
        }
    }
    lappend jobs [list [write_deck $dir swarm "$d[deck_end [expr {$W*$T - $SNAPB + 0.05}] $m $::ch::TMAX_SNAP]"] warm_parse $map]
    lassign [pairs_deck $info $W] text seq
    lappend jobs [list [write_deck $dir pairs $text] pairs_parse $seq]
    lassign [clkpower_deck $info $W] text pk
    lappend jobs [list [write_deck $dir clkpower $text] clkpower_parse $pk]
    return $jobs
}
# Screening: every arc edge at the middle table point after W cycles of
# each candidate previous vector (domino: from the warm-up snapshots, each
# instance run until its edges are measured); the vector with the largest
# delay is the edge's previous vector.
proc ch::screen_plan {info dir res} {
    variable MID; variable T
    set jobs {}
    if {[dict get $info kind] ni {domino comb}} { return $jobs }
    set c [dict get $info cell]
    set W [dict get $res W]
    set dom [expr {[dict get $info kind] eq "domino"}]
    set d [deck_head $info "previous-vector screening"]
    set m ""; set k 0; set map {}; set tstop 0; set ai -1
    foreach a [arcs $info] {
        incr ai
        set p [dict get $a pin]; set o [dict get $a out]
        set slew [lindex [slews $info $p] $MID]
        set cl [dict create $o [lindex [loads $info $o] $MID]]
        set eds [expr {[dict get $a kind] eq "comb" ? {a b} : {a}}]
        foreach e $eds {
            foreach P [candidates $info] {
                if {$dom} {
                    lassign [arc_inst $info $k $a $e $P snap 0 $slew] s t
                    append d [ic [lindex $::ch::SNAP($c,s|$o|[vtext $P]) 0] $k]
                } else {
                    lassign [arc_inst $info $k $a $e $P dc $W $slew] s t
                }
                append d [inst $info $k] $s [out_loads $info $k $cl]
                set medges [expr {[dict get $a kind] eq "clk" ? {a b} : [list $e]}]
                foreach x $medges {
                    if {[dict get $a kind] eq "clk"} { set te [expr {$x eq "a" ? [dict get $t tr] : [dict get $t tf]}] } else { set te [dict get $t te] }
                    append m [meas_arc $x $info $k $p [dict get $a edges $x in] $o [dict get $a edges $x out] $te]
                    # a comb arc's energy after each previous vector (ch::power)
                    if {[dict get $a kind] eq "comb"} { append m [meas_q s$x $k {*}[lindex [edge_times $a $x $t] 1]] }
                }
                lappend map [list $k $ai $medges $P]
                # run until the last measured edge has surely ended
                set tend [expr {[dict get $a kind] eq "clk" ? [dict get $t tf] + 3.0 : [dict get $t te] + 5.0}]
                set tstop [expr {max($tstop, min($tend, [dict get $t tend]))}]
                incr k
            }
        }
    }
    lappend jobs [list [write_deck $dir screen "$d[deck_end $tstop $m $::ch::TMAX_SCREEN]"] screen_parse $map]
    return $jobs
}
proc ch::screen_parse {info res f map} {
    set r [results $f]
    set best [dict create]; set scr [dict create]; set esc [dict create]
    set arcs [arcs $info]
    set vdd [vdd $info]
    foreach x $map {
        lassign $x k ai medges P
        foreach e $medges {
            if {[dict get [lindex $arcs $ai] kind] eq "comb"} {
                dict lappend esc $ai,$e [expr {-$vdd * [need $r s${e}q_$k $f] * 1e12}]
            }
            set dl [need $r ${e}d_$k $f]
            dict lappend scr $ai,$e [list [vtext $P] [format %.4f [expr {$dl*1e9}]]]
            if {![dict exists $best $ai,$e] || $dl > [lindex [dict get $best $ai,$e] 0] * (1 + 1e-4)} { dict set best $ai,$e [list $dl $P] }
        }
    }
    dict set res prev [dict map {key val} $best {lindex $val 1}]
    # a comb arc's energy: what the worst-delay previous vector gives, and
    # what the steady cycle gives, the input toggling every phase (the
    # previous vector is the edge's end state: ch::power takes that)
    dict for {key l} $esc {
        lassign [split $key ,] ai e
        set names [lmap x [dict get $scr $key] {lindex $x 0}]
        set i [lsearch -exact $names [vtext [dict get $res prev $key]]]
        set S1 [lindex [comb_states [lindex $arcs $ai] $e] 1]
        set j [lsearch -exact $names [vtext [dict filter $S1 script {p b} {expr {$p in [dict get $info ins]}}]]]
        if {$j < 0} { sim::die "[dict get $info cell]: no screened previous vector equals the end state of arc $key" 2 }
        dict set res eprev $key [list [lindex $l $i] [lindex $l $j]]
    }
    # a precharge (falling_edge) arc takes its evaluate arc's previous
    # vector when that one's delay is within SETTLE_TOL of the worst (one
    # grid for both edges)
    dict for {key l} $scr {
        lassign [split $key ,] ai e
        if {$e ne "b" || ![dict exists $best $ai,a]} continue
        set Pa [vtext [dict get $res prev $ai,a]]
        foreach x $l {
            if {[lindex $x 0] eq $Pa && [lindex $x 1] >= (1 - $::ch::SETTLE_TOL) * [lindex [dict get $best $ai,b] 0] * 1e9} {
                dict set res prev $ai,b [dict get $res prev $ai,a]
            }
        }
    }
    dict set res screen $scr
    return $res
}
# CLK with a quiet vector (no output switches), W + 2 cycles, one instance
# per CLK slew: the evaluate (rise) and precharge (fall) windows of cycle W.
# Each data pin's own energy: the same with that pin rising DOFF into cycle
# W's precharge and falling DOFF into cycle W+1's (nominal slews), the other
# data pins at a vector that keeps every output quiet for either value of
# the pin; its energy = cycle W (rise) and W+1 (fall) less the quiet
# instance's at the nominal CLK slew.  A pin with no such vector has none
# (its every edge switches an output).  One more instance per evaluating
# vector holds it (ch::eval_states); the quiet states' energies come from
# the run through every ordered pair (ch::pairs_deck, parsed before this).
proc ch::clkpower_deck {info W} {
    variable T; variable NOM
    set d [deck_head $info "CLK with a quiet vector; data pins' own energy"]
    set Q [quiet_vector $info]
    set m ""; set k 0
    foreach s [slews $info CLK] {
        lassign [dom_waves $info $k [lrepeat [expr {$W+2}] $Q] dc {} [ramp $s]] src t
        append d [inst $info $k] $src [out_loads $info $k {}]
        set tw [expr {$W*$T}]
        append m [meas_q a $k [expr {$tw + $T/2}] [expr {$tw + $T}]] [meas_q b $k [expr {$tw + $T}] [expr {$tw + 1.5*$T}]]
        append m [meas_q c $k $tw [expr {$tw + $T}]] [meas_q e $k [expr {$tw + $T}] [expr {$tw + 2*$T}]]
        incr k
    }
    # every evaluating vector held, at the nominal CLK slew and loads: what
    # its evaluate and precharge draw in a steady cycle
    set ek {}
    set quiet [lmap q [quiet_vectors $info] {vtext $q}]
    foreach v [assignments [dict get $info data]] {
        if {[vtext $v] in $quiet} continue
        lassign [dom_waves $info $k [lrepeat [expr {$W+2}] $v] dc {} [nomramp $info CLK]] src t
        append d [inst $info $k] $src [out_loads $info $k {}]
        set tw [expr {$W*$T}]
        append m [meas_q a $k [expr {$tw + $T/2}] [expr {$tw + $T}]] [meas_q b $k [expr {$tw + $T}] [expr {$tw + 1.5*$T}]]
        lappend ek [vtext $v] $k
        incr k
    }
    set pk {}
    foreach p [dict get $info data] {
        set q [pin_quiet $info $p]
        if {$q eq ""} continue
        set cyc [concat [lrepeat $W [dict merge $q [list $p 0]]] [list [dict merge $q [list $p 1]] [dict merge $q [list $p 0]]]]
        lassign [dom_waves $info $k $cyc dc {} [nomramp $info CLK]] src t
        append d [inst $info $k] $src [out_loads $info $k {}]
        set tw [expr {$W*$T}]
        append m [meas_q c $k $tw [expr {$tw + $T}]] [meas_q e $k [expr {$tw + $T}] [expr {$tw + 2*$T}]]
        # the pin's falling capacitance: its charge over its fall and CAPWIN
        set tfa [expr {$tw + $T + $::ch::DOFF}]
        append m [meas_pinq capf_$k [pnode $p $k] [expr {$tfa - 0.01}] [expr {$tfa + [nomramp $info $p] + $::ch::CAPWIN}]]
        lappend pk $p $k
        incr k
    }
    return [list "$d[deck_end [dict get $t tend] $m $::ch::TMAX_ENERGY]" [list $pk $ek]]
}
# Every data vector after every data vector (a de Bruijn sequence, each
# ordered pair once), after W cycles of its first vector, at the nominal
# CLK slew and loads: what a cycle of a quiet state draws depends on the
# state before it (internal nodes a previous evaluate discharged are charged
# again).  Each cycle's precharge and evaluate windows are measured.
proc ch::pairs_deck {info W} {
    variable T
    set d [deck_head $info "every ordered pair of data vectors"]
    set vecs [assignments [dict get $info data]]
    set seq [lmap x [sim::debruijn [llength $vecs]] {lindex $vecs $x}]
    lappend seq [lindex $seq 0]
    lassign [dom_waves $info 0 [concat [lrepeat $W [lindex $seq 0]] $seq] dc {} [nomramp $info CLK]] src t
    append d [inst $info 0] $src [out_loads $info 0 {}]
    set m ""
    for {set c 1} {$c < [llength $seq]} {incr c} {
        set tc [expr {($W + $c)*$T}]
        append m [meas_q p$c 0 $tc [expr {$tc + $T/2}]] [meas_q v$c 0 [expr {$tc + $T/2}] [expr {$tc + $T}]]
    }
    return [list "$d[deck_end [dict get $t tend] $m $::ch::TMAX_ENERGY]" $seq]
}
proc ch::pairs_parse {info res f seq} {
    set vdd [vdd $info]
    set r [results $f]
    set E {}
    for {set c 1} {$c < [llength $seq]} {incr c} {
        lappend E [list [lindex $seq $c-1] [lindex $seq $c] \
            [expr {-$vdd * [need $r p${c}q_0 $f] * 1e12}] [expr {-$vdd * [need $r v${c}q_0 $f] * 1e12}]]
    }
    dict set res pairs $E
    return $res
}
# every data vector whose evaluation switches no output
proc ch::quiet_vectors {info} {
    set out {}
    foreach a [assignments [dict get $info data]] {
        if {[eval $info [dict merge $a {CLK 0}]] eq [eval $info [dict merge $a {CLK 1}]]} { lappend out $a }
    }
    return $out
}
# the other data pins' vector (fewest ones) under which pin p switches no
# output, whichever its value and CLK's; "" if none
proc ch::pin_quiet {info p} {
    set others [lsearch -all -inline -not -exact [dict get $info data] $p]
    foreach a [assignments $others] {
        set ok 1
        set ref [eval $info [dict merge $a [list $p 0 CLK 0]]]
        foreach b {0 1} { foreach c {0 1} { if {[eval $info [dict merge $a [list $p $b CLK $c]]] ne $ref} { set ok 0 } } }
        if {$ok} { return $a }
    }
    return ""
}
proc ch::clkpower_parse {info res f ctx} {
    variable NOM
    lassign $ctx pk ek
    set vdd [vdd $info]
    set r [results $f]
    set ev [dict create]
    foreach {key k} $ek {
        dict set ev $key [list [expr {-$vdd * [need $r aq_$k $f] * 1e12}] [expr {-$vdd * [need $r bq_$k $f] * 1e12}]]
    }
    dict set res evalheld $ev
    set R {}; set F {}
    for {set k 0} {$k < 5} {incr k} {
        lappend R [expr {-$vdd * [need $r aq_$k $f] * 1e12}]
        lappend F [expr {-$vdd * [need $r bq_$k $f] * 1e12}]
    }
    dict set res clkpower [list $R $F]
    set c0 [need $r cq_$NOM $f]; set e0 [need $r eq_$NOM $f]
    set own [dict create]
    foreach {p k} $pk {
        dict set res cap $p fall [expr {[need $r capf_$k $f] / [dict get $info level $p] * 1e12}]
        dict set own $p [list [expr {-$vdd * ([need $r cq_$k $f] - $c0) * 1e12}] [expr {-$vdd * ([need $r eq_$k $f] - $e0) * 1e12}]]
    }
    dict set res pinpower $own
    # CLK's own energy per data state: the quiet vector's table shifted by
    # the state's difference at the nominal slew; evaluating states keep the
    # quiet vector's here (what their output tables are less), shifted once
    # the output tables exist (ch::eval_states)
    # a quiet state's, from the run through every ordered pair: its evaluate
    # (rise) the mean of its evaluate windows over every state before it;
    # its precharge (fall) the mean of the precharge windows that follow it,
    # over every state after it, less the own energy of the data pins that
    # change in them (what follows an evaluating state is its outputs'
    # precharge: those states are held instead, ch::eval_states)
    set quiet [lmap q [quiet_vectors $info] {vtext $q}]
    set sp [dict create]; set sv [dict create]; set np [dict create]; set nv [dict create]
    foreach x [dict get $res pairs] {
        lassign $x u v ep ev
        if {[vtext $v] in $quiet} {
            dict incr nv [vtext $v]
            dict set sv [vtext $v] [expr {([dict exists $sv [vtext $v]] ? [dict get $sv [vtext $v]] : 0) + $ev}]
        }
        if {[vtext $u] in $quiet} {
            foreach p [dict get $info data] {
                set bu [dict get $u $p]; set bv [dict get $v $p]
                if {$bu == $bv || ![dict exists $own $p]} continue
                set ep [expr {$ep - [lindex [dict get $own $p] [expr {$bv ? 0 : 1}]]}]
            }
            dict incr np [vtext $u]
            dict set sp [vtext $u] [expr {([dict exists $sp [vtext $u]] ? [dict get $sp [vtext $u]] : 0) + $ep}]
        }
    }
    set st [dict create]
    foreach a [assignments [dict get $info data]] {
        set key [vtext $a]
        if {[dict exists $nv $key] && [dict exists $np $key]} {
            set dr [expr {[dict get $sv $key] / [dict get $nv $key] - [lindex $R $NOM]}]
            set df [expr {[dict get $sp $key] / [dict get $np $key] - [lindex $F $NOM]}]
            dict set st $key [list $a [lmap x $R {expr {$x + $dr}}] [lmap x $F {expr {$x + $df}}]]
        } else {
            dict set st $key [list $a $R $F]
        }
    }
    dict set res clkstates $st
    return $res
}

# ---------------------------------------------------------------- phase 3: warm-up snapshots
# One run of W warm-up cycles per distinct (output, previous vector[, comb
# state]) and load; every node voltage is kept at W T - SNAPB.  Also the
# warm-ups of the minimum-pulse decks (the output's own vector, the largest
# load) and of the constraint decks (the constrained vector, CLOAD).
proc ch::warm_plan {info dir res} {
    variable LOADS; variable CLOAD
    if {[dict get $info kind] ni {domino comb}} { return {} }
    set W [dict get $res W]
    set arcs [arcs $info]
    # key -> {arc edge prev loads}
    set keys [dict create]
    set ai -1
    foreach a $arcs {
        incr ai
        foreach e [dict keys [dict get $a edges]] {
            set P [dict get $res prev $ai,$e]
            set key [warm_key $info $a $e $P]
            if {![dict exists $keys $key]} { dict set keys $key [list $a $e $P [loads $info [dict get $a out]]] }
        }
    }
    if {[dict get $info kind] eq "domino"} {
        foreach p [dict get $info data] {
            set a [cons_arc $info $arcs $p]
            if {$a eq ""} continue
            set V [datavec $info [dict merge [dict get $a asg] [list $p 1]]]
            dict set keys cons|$p [list $a a $V [list [lindex [loads $info [dict get $a out]] $CLOAD]]]
        }
    }
    set d [deck_head $info "warm-up snapshots"]
    set m ""; set k 0; set map {}
    dict for {key x} $keys {
        lassign $x a e P ls
        set ks {}
        foreach c $ls {
            lassign [warm_inst $info $k $a $e $P $W] s tsnap
            append d [inst $info $k] $s [out_loads $info $k [dict create [dict get $a out] $c]]
            append m [meas_snap $info $k $tsnap]
            lappend ks $k
            incr k
        }
        lappend map [list $key $ks]
    }
    return [list [list [write_deck $dir warm "$d[deck_end [expr {$tsnap + 0.05}] $m $::ch::TMAX_SNAP]"] warm_parse $map]]
}
proc ch::warm_parse {info res f map} {
    set r [results $f]
    set c [dict get $info cell]
    foreach x $map {
        lassign $x key ks
        set ::ch::SNAP($c,$key) [lmap k $ks {snap_result $info $r $k $f}]
    }
    return $res
}
# Approach snapshots (domino): from the warm-up snapshot of (output,
# previous vector), each grid group's measured cycle is simulated up to
# SNAPB before its measured edge (the precharge with the data change, and
# for a data arc the CLK rise), one instance per load, and every node kept:
# the grids then simulate only from there.
proc ch::approach_plan {info dir res} {
    variable SNAPB; variable DEXT
    if {[dict get $info kind] ne "domino"} { return {} }
    set c [dict get $info cell]
    set d [deck_head $info "approach snapshots"]
    set m ""; set k 0; set map {}; set tstop 0
    dict for {g x} [grid_groups $info $res] {
        lassign $x ai eds P
        set a [lindex [arcs $info] $ai]
        set o [dict get $a out]
        set snaps $::ch::SNAP($c,[warm_key $info $a a $P])
        set ks {}; set j 0
        foreach cl [loads $info $o] {
            if {[dict get $a kind] eq "clk"} {
                lassign [dom_waves $info $k [list [datavec $info [dict get $a asg]]] snap $P [nomramp $info CLK]] s t
                set ts [expr {[dict get $t tr] - $SNAPB}]
            } else {
                set p [dict get $a pin]
                lassign [dom_waves $info $k [list [datavec $info [dict merge [dict get $a asg] [list $p 1]]]] snap $P [nomramp $info CLK] [list $p 0.1] $DEXT] s t
                set ts [expr {[dict get $t tl] - $SNAPB}]
            }
            append d [ic [lindex $snaps $j] $k] [inst $info $k] $s [out_loads $info $k [dict create $o $cl]]
            append m [meas_snap $info $k $ts]
            set tstop [expr {max($tstop, $ts + 0.05)}]
            lappend ks $k
            incr k; incr j
        }
        lappend map [list n|$g $ks]
    }
    return [list [list [write_deck $dir approach "$d[deck_end $tstop $m $::ch::TMAX_SNAP]"] warm_parse $map]]
}
# grid groups: (arc, previous vector) -> {arc-index edges previous-vector};
# the edges of an arc that share a previous vector share a grid
proc ch::grid_groups {info res} {
    set groups [dict create]
    set ai -1
    foreach a [arcs $info] {
        incr ai
        foreach e [dict keys [dict get $a edges]] {
            set P [dict get $res prev $ai,$e]
            set g $ai|[warm_key $info $a $e $P]
            if {[dict exists $groups $g]} { dict set groups $g [list $ai [concat [lindex [dict get $groups $g] 1] $e] $P] } else { dict set groups $g [list $ai [list $e] $P] }
        }
    }
    return $groups
}
# the arc a data pin's constraints are measured on: its arc to the first
# output it switches
proc ch::cons_arc {info arcs p} {
    foreach o [dict get $info outs] {
        foreach a $arcs { if {[dict get $a pin] eq $p && [dict get $a out] eq $o} { return $a } }
    }
    return ""
}

# ---------------------------------------------------------------- phase 4: grids, minimum pulses
# The grid of an arc: 5 slews x 5 loads, instance k = 5 i + j, each from
# the snapshot of its load, measuring the edges whose previous vector this
# is; the related pin's capacitance on the instance at the nominal slew and
# the smallest load (charge over the ramp and CAPWIN after it).
proc ch::grid_plan {info dir res} {
    variable NOM; variable CAPWIN
    if {[dict get $info kind] ni {domino comb}} { return {} }
    set c [dict get $info cell]
    set dom [expr {[dict get $info kind] eq "domino"}]
    set jobs {}
    set arcs [arcs $info]
    set n 0
    dict for {g x} [grid_groups $info $res] {
        lassign $x ai eds P
        set a [lindex $arcs $ai]
        set p [dict get $a pin]; set o [dict get $a out]
        set snaps [expr {$dom ? $::ch::SNAP($c,n|$g) : $::ch::SNAP($c,[warm_key $info $a [lindex $eds 0] $P])}]
        set d [deck_head $info "$p -> $o grid, edges $eds, previous vector [vtext $P]"]
        set m ""; set k 0
        foreach s [slews $info $p] {
            set j 0
            foreach cl [loads $info $o] {
                lassign [arc_inst $info $k $a [lindex $eds 0] $P [expr {$dom ? "near" : "snap"}] 0 $s] src t
                append d [ic [lindex $snaps $j] $k] [inst $info $k] $src [out_loads $info $k [dict create $o $cl]]
                foreach e $eds {
                    lassign [edge_times $a $e $t] te ew
                    append m [meas_arc $e $info $k $p [dict get $a edges $e in] $o [dict get $a edges $e out] $te]
                    append m [meas_q $e $k {*}$ew]
                    if {$k == 5*$NOM} {
                        set r [ramp $s]
                        append m [meas_pinq cap${e}0_$k [pnode $p $k] [expr {$te - 0.01}] [expr {$te + $r + $CAPWIN}]]
                    }
                }
                incr j; incr k
            }
        }
        # a domino data arc ends with its evaluate (its energy window); its
        # pin's falling capacitance comes from the pin-power deck
        # a CLK arc runs DEXT past its precharge window: at a large load the
        # precharge edge may still be under way (its energy window stays T/2)
        set tstop [expr {[dict get $a kind] eq "data" ? [dict get $t tf] : [dict get $t tend] + $::ch::DEXT}]
        lappend jobs [list [write_deck $dir grid$n "$d[deck_end $tstop $m]"] grid_parse [list $ai $eds]]
        incr n
    }
    return $jobs
}
# the measured edge's start and its energy window
proc ch::edge_times {a e t} {
    switch [dict get $a kind] {
        clk  { return [expr {$e eq "a" ? [list [dict get $t tr] [list [dict get $t tr] [dict get $t tf]]] : [list [dict get $t tf] [list [dict get $t tf] [dict get $t tend]]]}] }
        data { return [list [dict get $t tl] [list [dict get $t tl] [dict get $t tf]]] }
        comb {
            # energy: the edge to the end of its phase in the steady cycle
            # (T/2): a slow output not settled by then is turned back by the
            # next vector, so what it would draw later is never drawn
            return [list [dict get $t tm] [list [dict get $t tm] [expr {[dict get $t tm] + $::ch::T/2}]]]
        }
    }
}
proc ch::grid_parse {info res f ctx} {
    variable NOM
    lassign $ctx ai eds
    set vdd [vdd $info]
    set a [lindex [arcs $info] $ai]
    set r [results $f]
    set p [dict get $a pin]
    set vp [dict get $info level $p]
    foreach e $eds {
        set D {}; set T {}; set E {}
        for {set k 0} {$k < 25} {incr k} {
            lappend D [expr {[need $r ${e}d_$k $f] * 1e9}]
            lappend T [expr {[need $r ${e}t_$k $f] * 1e9}]
            lappend E [expr {-$vdd * [need $r ${e}q_$k $f] * 1e12}]   ;# pJ from the supplies
        }
        dict set res grid $ai,$e [dict create delay $D trans $T energy $E]
        # pin capacitance (pF): rise / fall of the related pin
        set k [expr {5*$NOM}]
        set q0 [need $r cap${e}0_$k $f]
        set dir [dict get $a edges $e in]
        dict set res cap $p $dir [expr {($dir eq "rise" ? -$q0 : $q0) / $vp * 1e12}]
    }
    return $res
}

# minimum pulse widths of CLK for output o (CLK arc a):
#   high: CLK rise (50 %) to the output's 90 % (rising) or 10 % (falling)
#     point in an evaluate with the output's own vector, at the output's
#     max_capacitance and the nominal CLK slew;
#   low: the shortest precharge (CLK 50 % to 50 %) after which an evaluate
#     with a quiet vector keeps the output within GLITCH of its precharged
#     level (the worst of the quiet vectors with the most ones: the most
#     charge sharing), the output having evaluated in the cycle before.
proc ch::mpw_job {info dir a res} {
    variable MPW_LOW; variable SNAPB; variable T
    set c [dict get $info cell]; set o [dict get $a out]
    set vdd [vdd $info]; set vo [dict get $info level $o]
    set snap [lindex $::ch::SNAP($c,mpw|$o) 0]
    set cl [dict create $o [max_cap $info $res $o]]
    set V [datavec $info [dict get $a asg]]
    set rc [nomramp $info CLK]
    set d [deck_head $info "minimum CLK pulses, $o"]
    lassign [dom_waves $info 0 [list $V] snap $V $rc] s t
    append d [ic $snap 0] [inst $info 0] $s [out_loads $info 0 $cl]
    set orf [dict get $a edges a out]
    set tr [dict get $t tr]
    set m "meas tran th_0 TRIG v(clk_0) VAL=[v [expr {0.5*$vdd}]] TD=[ns [expr {$tr - 0.001}]] RISE=1 TARG v([pnode $o 0]) VAL=[v [expr {($orf eq "rise" ? 0.9 : 0.1)*$vo}]] TD=[ns [expr {$tr - 0.001}]] [xdir $orf]=1\n"
    # quiet vectors with the most ones
    set qs {}; set most -1
    foreach N [assignments [dict get $info data]] {
        if {[eval $info [dict merge $N {CLK 0}]] ne [eval $info [dict merge $N {CLK 1}]]} continue
        set ones 0; foreach {q b} $N { incr ones $b }
        if {$ones > $most} { set qs {}; set most $ones }
        if {$ones == $most} { lappend qs $N }
    }
    set pre [outbit $info [dict merge [lindex $qs 0] {CLK 0}] $o]
    set k 1; set map {}
    foreach N $qs {
        foreach w $MPW_LOW {
            set tb $SNAPB
            append d [ic $snap $k] [inst $info $k] [out_loads $info $k $cl]
            append d "Vclk_$k [pnode CLK $k] 0 PWL(0 $vdd [ns $tb] $vdd [ns [expr {$tb+$rc}]] 0 [ns [expr {$tb+$w}]] 0 [ns [expr {$tb+$w+$rc}]] $vdd)\n"
            foreach q [dict get $info data] {
                set e {}
                if {[dict get $N $q] != [dict get $V $q]} { set e [list [list $tb [nomramp $info $q] [lev $info $q [dict get $N $q]]]] }
                append d [src [pnode $q $k] [pnode $q $k] [lev $info $q [dict get $V $q]] $e]
            }
            set from [expr {$tb + $w + $rc/2}]
            append m "meas tran x_$k [expr {$pre ? "MIN" : "MAX"}] v([pnode $o $k]) FROM=[ns $from] TO=[ns [expr {$from + $::ch::MPW_WIN}]]\n"
            lappend map [list $k [vtext $N] $w]
            incr k
        }
    }
    set tstop [expr {$SNAPB + [lindex $MPW_LOW end] + $rc + $::ch::MPW_WIN + 0.1}]
    set tstop [expr {max($tstop, [dict get $t tend])}]
    return [list [write_deck $dir mpw_$o "$d[deck_end $tstop $m $::ch::TMAX_RANK]"] mpw_parse [list $o $pre $map]]
}
proc ch::mpw_parse {info res f ctx} {
    lassign $ctx o pre map
    set vo [dict get $info level $o]
    set r [results $f]
    set th [expr {[need $r th_0 $f] * 1e9}]
    set byN [dict create]
    foreach x $map {
        lassign $x k N w
        set val [need $r x_$k $f]
        dict lappend byN $N [list $w [expr {$pre ? $vo - $val : $val}]]
    }
    set tl 0; set worst ""
    dict for {N pts} $byN {
        if {[lindex [lsort -real -index 0 $pts] end 1] > $::ch::GLITCH * $vo} {
            sim::die "[dict get $info cell] $o: even a [lindex $::ch::MPW_LOW end] ns precharge leaves a false evaluation with $N (see $f)"
        }
        set x [crossing $pts [expr {$::ch::GLITCH * $vo}] "minimum CLK low pulse ($o, quiet vector $N) in $f"]
        if {$x > $tl} { set tl $x; set worst $N }
    }
    dict set res mpw $o [dict create high $th low $tl quiet $worst]
    return $res
}

# ---------------------------------------------------------------- phase 5: constraints
# Per data pin, on its arc to the first output it switches, from the
# approach snapshot of W cycles with the constrained vector (the pin high)
# and the measured cycle's precharge up to `lead` before CLK rises: setup
# (the pin falls s before CLK rises) and hold (it falls h after), at
# CIDX_CLK x CIDX_DATA slews, offsets scaled by the CLK -> output delay; one reference
# instance (the pin stays high) per deck.  Times between 50 % crossings.
# the minimum-pulse warm-ups: W cycles of each output's own vector at its
# max_capacitance (from the grids), one instance per output
proc ch::mpwarm_job {info dir res} {
    variable T; variable SNAPB
    set W [dict get $res W]
    set d [deck_head $info "minimum-pulse warm-ups"]
    set m ""; set k 0; set map {}
    foreach a [arcs $info] {
        if {[dict get $a kind] ne "clk"} continue
        set o [dict get $a out]
        set V [datavec $info [dict get $a asg]]
        lassign [dom_waves $info $k [lrepeat $W $V] dc {} [nomramp $info CLK]] s t
        append d [inst $info $k] $s [out_loads $info $k [dict create $o [max_cap $info $res $o]]]
        append m [meas_snap $info $k [expr {$W*$T - $SNAPB}]]
        lappend map [list mpw|$o [list $k]]
        incr k
    }
    return [list [write_deck $dir mpwarm "$d[deck_end [expr {$W*$T - $SNAPB + 0.05}] $m $::ch::TMAX_SNAP]"] warm_parse $map]
}
proc ch::mpw_plan {info dir res} {
    if {[dict get $info kind] ne "domino"} { return {} }
    set jobs {}
    foreach a [arcs $info] {
        if {[dict get $a kind] eq "clk"} { lappend jobs [mpw_job $info $dir $a $res] }
    }
    return $jobs
}
# Approach snapshots of the constraint decks: from each data pin's warm-up
# snapshot (W cycles of its constrained vector), the precharge of the
# measured cycle with the data unchanged, up to `lead` before CLK rises:
# lead covers the earliest data edge a constraint deck starts (the largest
# setup offset, half a CLK -> output delay, plus half the slowest data ramp),
# so every instance of a deck simulates only from there.
proc ch::consap_plan {info dir res} {
    variable CIDX_CLK; variable CIDX_DATA; variable CLOAD; variable SETUP_OFFS
    if {[dict get $info kind] ne "domino"} { return {} }
    set c [dict get $info cell]
    set arcs [arcs $info]
    set d [deck_head $info "constraint approach snapshots"]
    set m ""; set k 0; set map {}; set leads {}; set tstop 0
    foreach p [dict get $info data] {
        set a [cons_arc $info $arcs $p]
        if {$a eq ""} continue
        set o [dict get $a out]
        set dc 0.0; set ai -1
        foreach x $arcs {
            incr ai
            if {[dict get $x kind] ne "clk" || [dict get $x out] ne $o} continue
            foreach ci $CIDX_CLK { set dc [expr {max($dc, [lindex [dict get $res grid $ai,a delay] [expr {5*$ci + $CLOAD}]])}] }
        }
        set rd [ramp [lindex [slews $info $p] [lindex [lsort -integer $CIDX_DATA] end]]]
        set lead [expr {[lindex [lsort -real $SETUP_OFFS] end] * $dc + 0.5*$rd + 0.2}]
        set V [datavec $info [dict merge [dict get $a asg] [list $p 1]]]
        lassign [dom_waves $info $k [list $V] snap $V [nomramp $info CLK]] src t
        set ts [expr {[dict get $t tr] - $lead}]
        append d [ic [lindex $::ch::SNAP($c,cons|$p) 0] $k] [inst $info $k] $src [out_loads $info $k [dict create $o [lindex [loads $info $o] $CLOAD]]]
        append m [meas_snap $info $k $ts]
        set tstop [expr {max($tstop, $ts + 0.05)}]
        lappend map [list consn|$p [list $k]]
        dict set leads $p $lead
        incr k
    }
    if {!$k} { return {} }
    return [list [list [write_deck $dir consap "$d[deck_end $tstop $m $::ch::TMAX_SNAP]"] consap_parse [list $map $leads]]]
}
proc ch::consap_parse {info res f ctx} {
    lassign $ctx map leads
    dict set res conslead $leads
    return [warm_parse $info $res $f $map]
}
proc ch::cons_plan {info dir res} {
    variable CIDX_CLK; variable CIDX_DATA; variable CLOAD; variable SETUP_OFFS; variable HOLD_OFFS; variable SNAPB; variable T
    if {[dict get $info kind] ne "domino"} { return {} }
    set c [dict get $info cell]
    set vdd [vdd $info]
    set arcs [arcs $info]
    set jobs {}
    foreach p [dict get $info data] {
        set a [cons_arc $info $arcs $p]
        if {$a eq ""} continue
        set o [dict get $a out]
        set ci_arc -1; set ai -1
        foreach x $arcs { incr ai; if {[dict get $x kind] eq "clk" && [dict get $x out] eq $o} { set ci_arc $ai; set ax $x } }
        set orf [dict get $ax edges a out]
        set g [dict get $res grid $ci_arc,a]
        set V [datavec $info [dict merge [dict get $a asg] [list $p 1]]]
        set snap [lindex $::ch::SNAP($c,consn|$p) 0]
        set lead [dict get $res conslead $p]
        set vp [dict get $info level $p]; set vo [dict get $info level $o]
        set cl [dict create $o [lindex [loads $info $o] $CLOAD]]
        set SC [slews $info CLK]; set SD [slews $info $p]
        set decks {}
        foreach ci $CIDX_CLK {
            set dc [lindex [dict get $g delay] [expr {5*$ci + $CLOAD}]]
            set rc [ramp [lindex $SC $ci]]
            foreach di $CIDX_DATA {
                set rd [ramp [lindex $SD $di]]
                set insts [list [list 0 ref 0]]; set k 1
                foreach x $SETUP_OFFS { lappend insts [list $k setup [expr {$x * $dc}]]; incr k }
                foreach x $HOLD_OFFS { lappend insts [list $k hold [expr {$x * $dc + 0.5*$rd}]]; incr k }
                # t = 0: the approach snapshot, CLK low, `lead` before it rises
                set tb 0.0
                set trs $lead
                set tc [expr {$trs + 0.5*$rc}]
                set tstop [expr {$tc + 3.0*$dc + 0.5}]
                set d [deck_head $info "setup/hold of $p against CLK on $o, CLK slew [lindex $SC $ci], $p slew [lindex $SD $di]"]
                set m ""
                foreach it $insts {
                    lassign $it k type off
                    set on [pnode $o $k]
                    append d [ic $snap $k] [inst $info $k] [out_loads $info $k $cl]
                    append d "Vclk_$k [pnode CLK $k] 0 PWL(0 0 [ns $trs] 0 [ns [expr {$trs + $rc}]] $vdd)\n"
                    foreach q [dict get $info data] {
                        set lv [lev $info $q [dict get $V $q]]
                        if {$q ne $p || $type eq "ref"} { append d "V[pnode $q $k] [pnode $q $k] 0 $lv\n"; continue }
                        set tm [expr {$type eq "setup" ? $tc - $off : $tc + $off}]
                        set t0 [expr {max($tb, $tm - 0.5*$rd)}]
                        append d "V[pnode $q $k] [pnode $q $k] 0 PWL(0 $vp [ns $t0] $vp [ns [expr {$t0 + $rd}]] 0)\n"
                    }
                    if {$type eq "setup"} {
                        append m "meas tran x_$k [expr {$orf eq "rise" ? "MAX" : "MIN"}] v($on) FROM=[ns $tc] TO=[ns $tstop]\n"
                    } else {
                        append m "meas tran x_$k WHEN v($on)=[v [expr {0.5*$vo}]] TD=[ns $trs] [xdir $orf]=1\n"
                    }
                }
                set f [write_deck $dir cons_${p}_$ci$di "$d[deck_end $tstop $m $::ch::TMAX_CONS]"]
                lappend jobs [list $f cons_parse [list $p $ci $di $tc $insts $orf $vo]]
            }
        }
    }
    lappend jobs [mpwarm_job $info $dir $res]
    return $jobs
}
proc ch::cons_parse {info res f ctx} {
    variable PUSH
    lassign $ctx p ci di tc insts orf vo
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
    foreach type {setup hold} {
        set lim [expr {$type eq "setup" ? $::ch::GLITCH * $vo : (1 + $PUSH) * $ref}]
        set cur [expr {[dict exists $res cons $p $type] ? [dict get $res cons $p $type] : {}}]
        lappend cur [list $ci $di [crossing [dict get $pts $type] $lim "$type in $f"]]
        dict set res cons $p $type [lsort -integer -index 0 [lsort -integer -index 1 $cur]]
    }
    return $res
}
# smallest offset at which the output value is within lim (it falls with
# offset); linear between the bracketing points, the conservative end when
# there is no bracket.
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
    puts stderr "newswing: $type not bracketed (outputs: $pts); using the largest offset"
    return [lindex $pts end 0]
}

# ---------------------------------------------------------------- power
# internal_power tables (pJ) from the grid energies; the rule (stated in
# the Liberty header):
#  - the energy of an event is every supply's energy in the event's window;
#  - of the outputs switching in the event, the primary (ch::primary)
#    carries it, less the related pin's own energy (CLK's, counted on the
#    CLK pin on every edge) and less the other switching outputs' shares;
#    another switching output carries only what its own load adds (its
#    energy less its energy extrapolated to no load);
#  - every output table is less 1/2 C VDD^2 (C the table's load), which
#    OpenSTA adds as switching power on every output transition whatever
#    the output's swing;
#  - a domino data pin's group: rise (or fall) = the evaluate its edge
#    starts, the other direction = the output's precharge (CLK's table at
#    the nominal CLK slew), so that each group's average of rise and fall
#    is the energy per output transition, as OpenSTA averages them.
proc ch::power {info res} {
    variable NOM
    set vdd [vdd $info]
    set arcs [arcs $info]
    set tabs [dict create]   ;# o,p,orf -> 25 values
    set ai -1
    foreach a $arcs {
        incr ai
        set p [dict get $a pin]; set o [dict get $a out]
        dict for {e ed} [dict get $a edges] {
            lassign [event $info $a $e] before after
            set S [switching $info $before $after]
            set E [dict get $res grid $ai,$e energy]
            # a comb arc's grid ran after its worst-delay previous vector; its
            # energy is the steady cycle's (the input toggling every phase):
            # a slow output that sat longer crept further, and its next
            # edge costs more (ssdv_inv_rs_1: 0.13 fJ toggling, 1.24 fJ
            # after a held phase)
            if {[dict exists $res eprev $ai,$e]} {
                lassign [dict get $res eprev $ai,$e] ew em
                set E [lmap x $E {expr {$x + $em - $ew}}]
            }
            set C [loads $info $o]
            set out {}
            if {$o eq [primary $info $S]} {
                set own {0 0 0 0 0}
                if {[dict get $a kind] eq "clk"} { set own [lindex [dict get $res clkpower] [expr {$e eq "a" ? 0 : 1}]] }
                set inc {0 0 0 0 0}
                foreach s2 $S {
                    if {$s2 eq $o} continue
                    set E2 [twin_energy $info $res $arcs $p $s2 [dict get $ed in]]
                    set C2 [loads $info $s2]
                    set inc [lmap x $inc i {0 1 2 3 4} {expr {$x + [lindex $E2 [expr {5*$i + $NOM}]] - [noload $E2 $C2 $i]}}]
                }
                for {set k 0} {$k < 25} {incr k} {
                    set i [expr {$k / 5}]; set j [expr {$k % 5}]
                    lappend out [expr {[lindex $E $k] - [lindex $own $i] - [lindex $inc $i] - 0.5*[lindex $C $j]*$vdd*$vdd}]
                }
            } else {
                for {set k 0} {$k < 25} {incr k} {
                    set i [expr {$k / 5}]; set j [expr {$k % 5}]
                    lappend out [expr {[lindex $E $k] - [noload $E $C $i] - 0.5*[lindex $C $j]*$vdd*$vdd}]
                }
            }
            dict set tabs $o,$p,[dict get $ed out] $out
        }
    }
    # groups: o -> p -> {rise fall}
    set groups [dict create]
    foreach a $arcs {
        set p [dict get $a pin]; set o [dict get $a out]
        foreach rf {rise fall} {
            if {[dict exists $tabs $o,$p,$rf]} {
                dict set groups $o $p $rf [dict get $tabs $o,$p,$rf]
            } elseif {[dict get $a kind] eq "data" && [dict exists $tabs $o,CLK,$rf]} {
                set c [dict get $tabs $o,CLK,$rf]
                set row [lrange $c [expr {5*$NOM}] [expr {5*$NOM + 4}]]
                dict set groups $o $p $rf [concat $row $row $row $row $row]
            } else { sim::die "[dict get $info cell]: no $rf energy for $p -> $o" 2 }
        }
    }
    return $groups
}
# CLK's own energy in an evaluating data state: the output tables hold the
# energy of each arc's own vector (after its worst previous vector); a state
# that discharges more or fewer internal nodes draws more or less.  With the
# state held every cycle (the steady cycle, nominal CLK slew and loads),
# the evaluate (CLK rising) and the precharge (CLK falling) draw Ea, Eb; the
# Liberty gives CLK's quiet energy plus, for each output the state switches,
# its CLK table and OpenSTA's 1/2 C VDD^2 at the nominal point.  The state's
# CLK tables are the quiet ones shifted by the difference, so that OpenSTA's
# sum equals what the cell draws with that state held.
proc ch::eval_states {info res} {
    variable NOM
    set vdd [vdd $info]
    set st [dict get $res clkstates]
    set k [expr {5*$NOM + $NOM}]
    dict for {key E} [dict get $res evalheld] {
        lassign $E Ea Eb
        lassign [dict get $st $key] a R F
        set on [dict merge $a {CLK 1}]; set off [dict merge $a {CLK 0}]
        set PR [lindex $R $NOM]; set PF [lindex $F $NOM]
        foreach o [switching $info $off $on] {
            set half [expr {0.5 * [lindex [loads $info $o] $NOM] * $vdd * $vdd}]
            set up [expr {[outbit $info $on $o] ? "rise" : "fall"}]
            set dn [expr {$up eq "rise" ? "fall" : "rise"}]
            set PR [expr {$PR + [lindex [dict get $res power $o CLK $up] $k] + $half}]
            set PF [expr {$PF + [lindex [dict get $res power $o CLK $dn] $k] + $half}]
        }
        set dr [expr {$Ea - $PR}]; set df [expr {$Eb - $PF}]
        dict set st $key [list $a [lmap x $R {expr {$x + $dr}}] [lmap x $F {expr {$x + $df}}]]
    }
    dict set res clkstates $st
    return $res
}
# the input assignments before and after an arc edge
proc ch::event {info a e} {
    set asg [dict get $a asg]; set p [dict get $a pin]
    switch [dict get $a kind] {
        clk  { return [expr {$e eq "a" ? [list [dict merge $asg {CLK 0}] [dict merge $asg {CLK 1}]] : [list [dict merge $asg {CLK 1}] [dict merge $asg {CLK 0}]]}] }
        data { return [list [dict merge $asg [list $p 0]] [dict merge $asg [list $p 1]]] }
        comb { return [comb_states $a $e] }
    }
}
# the grid energies of pin p -> output o for the related pin's edge in
proc ch::twin_energy {info res arcs p o in} {
    set ai -1
    foreach a $arcs {
        incr ai
        if {[dict get $a pin] ne $p || [dict get $a out] ne $o} continue
        dict for {e ed} [dict get $a edges] { if {[dict get $ed in] eq $in} { return [dict get $res grid $ai,$e energy] } }
    }
    sim::die "[dict get $info cell]: $o switches with $p ($in) but has no such arc" 2
}
# energy of row i extrapolated to no load (linear in the two smallest loads)
proc ch::noload {E C i} {
    set e0 [lindex $E [expr {5*$i}]]; set e1 [lindex $E [expr {5*$i+1}]]
    set c0 [lindex $C 0]; set c1 [lindex $C 1]
    return [expr {$e0 - $c0 * ($e1 - $e0) / ($c1 - $c0)}]
}

# ---------------------------------------------------------------- driver
proc ch::run_cells {corner cells jobs} {
    set top [file normalize $::env(NW_BUILD)/char/$corner]
    set infos [dict create]; set res [dict create]
    set t0 [clock milliseconds]
    foreach c $cells {
        set dir $top/$c
        file delete -force $dir; file mkdir $dir
        sim::spiceinit $dir
        dict set infos $c [cell_info $c $corner $dir]
        dict set res $c [dict create]
    }
    set ndecks {}
    foreach phase {settle swarm screen warm approach grid consap cons mpw} {
        set all {}
        foreach c $cells {
            set i [dict get $infos $c]
            if {[dict get $i kind] eq "pending"} continue
            foreach j [${phase}_plan $i $top/$c [dict get $res $c]] { lappend all [list $c {*}$j] }
        }
        run_jobs [lmap j $all {lindex $j 1}] $jobs
        foreach j $all {
            lassign $j c f handler ctx
            dict set res $c [$handler [dict get $infos $c] [dict get $res $c] $f $ctx]
        }
        lappend ndecks [llength $all]
    }
    foreach c $cells {
        set i [dict get $infos $c]
        if {[dict get $i kind] in {domino comb}} { dict set res $c power [power $i [dict get $res $c]] }
        if {[dict get $i kind] eq "domino"} { dict set res $c [eval_states $i [dict get $res $c]] }
    }
    puts "characterize $corner: [llength $cells] cells, decks per phase (settle swarm screen warm approach grid consap cons mpw) [join $ndecks { }],\
          [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s on $jobs jobs"
    return [list $infos $res]
}

# ---------------------------------------------------------------- Liberty
proc ch::fmt {v} { return [format %.4f $v] }
proc ch::vname {v} { return "VSW_[string map {. p} [format %.2f $v]]" }
proc ch::row {vals f} { return "\"[join [lmap v $vals {format $f $v}] {, }]\"" }
# a table; energies (*_power) get 1 aJ resolution, times 0.1 ps
proc ch::table {ind name tmpl vals n} {
    set f [expr {[string match *_power $name] ? "%.6f" : "%.4f"}]
    set rows {}
    for {set i 0} {$i < [llength $vals]} {incr i $n} { lappend rows [row [lrange $vals $i [expr {$i+$n-1}]] $f] }
    return "$ind$name ($tmpl) {\n$ind  values ([join $rows ", \\\n$ind          "]);\n$ind}\n"
}
# the largest transition an output may have: the last slew index of the
# inputs at its level (full-swing or reduced-swing)
proc ch::max_trans {info o} {
    return [lindex [expr {[dict get $info level $o] == [vdd $info] ? $::ch::SLEWS_FS : $::ch::SLEWS_RS}] end]
}
# the largest load at which no transition table of output o exceeds its
# max_transition (at any related slew; linear between load points)
proc ch::max_cap {info res o} {
    set mt [max_trans $info $o]
    set C [loads $info $o]
    set best [lindex $C end]
    set ai -1
    foreach a [arcs $info] {
        incr ai
        if {[dict get $a out] ne $o} continue
        foreach e [dict keys [dict get $a edges]] {
            set T [dict get $res grid $ai,$e trans]
            set prev ""
            for {set j 0} {$j < 5} {incr j} {
                set t [tcl::mathfunc::max {*}[lmap i {0 1 2 3 4} {lindex $T [expr {5*$i + $j}]}]]
                if {$t > $mt} {
                    if {$j == 0} { sim::die "[dict get $info cell] $o: transition [format %.3f $t] ns at the smallest load exceeds max_transition $mt ns" 2 }
                    lassign $prev t0
                    set c [expr {[lindex $C [expr {$j-1}]] + ([lindex $C $j] - [lindex $C [expr {$j-1}]]) * ($mt - $t0) / ($t - $t0)}]
                    set best [expr {min($best, $c)}]
                    break
                }
                set prev [list $t]
            }
        }
    }
    return $best
}
proc ch::is_plain_buffer {info o} {
    return [expr {[llength [dict get $info ins]] == 1 && [llength [dict get $info outs]] == 1
                  && [dict get $info func $o] eq [lindex [dict get $info ins] 0] && ![is_level_shifter $info]}]
}
proc ch::is_level_shifter {info} {
    if {[dict get $info kind] ne "comb"} { return 0 }
    set vdd [vdd $info]
    set low 0; set full 0
    foreach p [dict get $info ins] { if {[dict get $info level $p] < $vdd} { set low 1 } }
    foreach o [dict get $info outs] { if {[dict get $info level $o] == $vdd} { set full 1 } }
    return [expr {$low && $full}]
}

proc ch::liberty {corner cells infos res} {
    variable SLEWS_FS; variable SLEWS_RS; variable LOADS; variable CIDX_CLK; variable CIDX_DATA; variable T; variable NOM
    lassign [sim::corner $corner] proc temp vdd
    set lib newswing__$corner
    set done {}; set pending {}
    foreach c $cells { if {[dict get $infos $c kind] eq "pending"} { lappend pending $c } else { lappend done $c } }
    # reduced levels in use
    set levels {}
    foreach c $done {
        set i [dict get $infos $c]
        if {[dict get $i kind] eq "vref"} continue
        dict for {p v} [dict get $i level] { if {$v != $vdd} { dict set levels [vname $v] $v } }
    }
    set drives {}
    foreach c $done {
        if {[dict get $infos $c kind] eq "vref"} continue
        foreach f [dict values [dict get $infos $c lscale]] { lappend drives $f }
    }
    set drives [lsort -real -unique $drives]
    # the V_REF generators' max_capacitance: their stated load ("@vrefload
    # <cell> <n>") times that cell's V_REF capacitance here
    set vcap [dict create]
    foreach c $done {
        set i [dict get $infos $c]
        if {[dict get $i kind] ne "vref" || ![dict exists $i vref_load]} continue
        lassign [dict get $i vref_load] rc rn
        if {![dict exists $res $rc vrefcap]} { sim::die "$c: its stated load is $rn x $rc, which is not in this library (no V_REF capacitance)" 2 }
        dict set vcap $c [list [expr {$rn * [dict get $res $rc vrefcap]}] "$rn x $rc"]
    }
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
        append L " *     [format %.3f [expr {0.2*$v}]] .. [format %.3f [expr {0.8*$v}]] V).\n"
    }
    append L " *   A level is the low end of the driving output's stated swing band\n"
    append L " *   (\"@swing\"), the stated input level (\"@vih\"), or, for an input\n"
    append L " *   stated to be driven by a given output (\"@driver\"), that output's\n"
    append L " *   level: one name per level, on both ends of a net.\n"
    append L " * Inputs are linear ramps 0 .. level lasting slew / 0.6.\n"
    append L " * OpenSTA reads voltage_map / *_signal_level but does not use them: the\n"
    append L " * tables already hold delays measured at the thresholds above.\n *\n"
    append L " * Steady cycle: every arc is measured after W warm-up cycles (the cell's\n"
    append L " *   warmup_cycles) of period [format %g $T] ns, 50 % duty: a domino cell precharges\n"
    append L " *   (CLK low) for [format %g [expr {$T/2}]] ns, its data change [format %g $::ch::DOFF] ns into the precharge, and\n"
    append L " *   evaluates [format %g [expr {$T/2}]] ns; a combinational cell's input holds each vector\n"
    append L " *   [format %g [expr {$T/2}]] ns.  W is measured per cell: the fewest cycles after which\n"
    append L " *   the delay stays within [format %g [expr {100*$::ch::SETTLE_TOL}]] % of its settled value, both repeating\n"
    append L " *   the arc's vector and after quiet cycles (at least 1).  The warm-up\n"
    append L " *   cycles use the nominal slews ([lindex $SLEWS_FS $NOM] / [lindex $SLEWS_RS $NOM] ns) and the table's load;\n"
    append L " *   the measured cycle's edges the table's slew.  previous_vector (each\n"
    append L " *   timing group) is the data vector of the warm-up cycles (comb: the\n"
    append L " *   vector of the phase before each measured state) that gives the\n"
    append L " *   largest delay at the middle table point, of every vector tried.\n"
    append L " *   Domino data arcs: CLK rises with the data pin low, the pin rises\n"
    append L " *   [format %g $::ch::DLATE] ns later.  The tables hold for a [format %g $T] ns clock.\n"
    append L " *   While one output's table is measured, every other output carries\n"
    append L " *   its own nominal load (the second load index of its own tables).\n *\n"
    append L " * Power (internal_power, pJ per event; leakage nW): the energy of an event\n"
    append L " *   is the energy from every supply of the cell (VPWR, VPB, V_REF, VPWRA)\n"
    append L " *   in the event's window (evaluate: CLK rise to CLK fall; precharge: CLK\n"
    append L " *   fall to the next rise; a data edge to the end of its phase), counted\n"
    append L " *   ONCE across the outputs: of the outputs switching together the one with\n"
    append L " *   the largest load axis (then the first by name) carries it, less the\n"
    append L " *   shares of the others, each of which carries only what its own load adds\n"
    append L " *   (its energy less its energy extrapolated to no load).  A\n"
    append L " *   combinational arc's energy is the steady cycle's, its input toggling\n"
    append L " *   every phase (its delay tables take the worst previous vector).  A domino\n"
    append L " *   output's CLK tables are less the CLK pin's own energy (CLK's\n"
    append L " *   internal_power, measured with a quiet vector), counted on every CLK edge;\n"
    append L " *   CLK's own energy is stated per data state (when), each the quiet\n"
    append L " *   vector's table shifted at every slew: a quiet state's by what its\n"
    append L " *   evaluate draws on average over every state before it, and its\n"
    append L " *   precharge over every state after it less the own energy of the data\n"
    append L " *   pins that change in it (one run through every ordered pair of data\n"
    append L " *   vectors); an evaluating state's by what\n"
    append L " *   that state, held every cycle at the nominal point, draws beyond its\n"
    append L " *   outputs' CLK tables and their 1/2 C VDD^2 (vector-dependent charge of\n"
    append L " *   internal nodes).\n"
    append L " *   Every output table is less 1/2 C VDD^2 (C its load, VDD = $vdd V), the\n"
    append L " *   switching energy OpenSTA adds on every output transition whatever the\n"
    append L " *   output's swing: so internal + switching = what the cell draws, also for\n"
    append L " *   a reduced-swing output (which draws C x swing x VDD per cycle, not\n"
    append L " *   C VDD^2); a table may be negative.  A domino data pin's group holds\n"
    append L " *   the evaluate its edge starts and the output's precharge (CLK's table\n"
    append L " *   at the nominal CLK slew), as OpenSTA averages a group's rise and fall.\n"
    append L " *   A domino data pin's own internal_power: what its edge in the precharge\n"
    append L " *   costs when no output switches (at the nominal slew, for every index).\n *\n"
    append L " * Limits: an output's max_transition is the last slew index of the inputs\n"
    append L " *   at its level ([lindex $SLEWS_FS end] ns full swing, [lindex $SLEWS_RS end] ns reduced swing), its\n"
    append L " *   max_capacitance the load at which a transition table reaches it (at\n"
    append L " *   most the last load index).  CLK (domino): min_pulse_width_high = CLK\n"
    append L " *   rise to the output's 90 % (10 % when it falls) at its max_capacitance;\n"
    append L " *   min_pulse_width_low = the shortest precharge after which an\n"
    append L " *   evaluate with a quiet vector (the most charge sharing) keeps every\n"
    append L " *   output within [format %g [expr {100*$::ch::GLITCH}]] % of its precharged level; min_period = their sum.\n *\n"
    append L " * V_REF is an ordinary input pin (no timing arcs; fanout_load = its clamp\n"
    append L " *   gates) of the cells that take it, and the output pin of the\n"
    append L " *   generators (ssd_vref_*), whose stated limit in clamp gates is their\n"
    append L " *   max_fanout, and the load it was measured with (the schematic's\n"
    append L " *   \"@vrefload\", e.g. 16 x ssd_and2_1) their max_capacitance.\n"
    append L " * A domino output's function is its evaluated value (CLK high); while CLK\n"
    append L " *   is low the output holds its precharged value, the function's value\n"
    append L " *   with every data input low.  CLK is left out of the function so that a\n"
    append L " *   resizer's pin swapping cannot take CLK for a data input (OpenROAD's\n"
    append L " *   repair_timing swapped CLK and B of ssd_and2_1 when the function was\n"
    append L " *   CLK & A & B; checks/libresize.tcl).\n"
    append L " * A cell whose function is a plain buffer and that is no level shifter\n"
    append L " *   (ssd_clkdly_1, a clock delay) states it as nw_function, not function:\n"
    append L " *   OpenROAD's remove_buffers deletes any cell whose function is a buffer,\n"
    append L " *   dont_use or not (checks/libresize.tcl).\n"
    append L " * Every cell is dont_use: domino cells are instantiated on purpose, never\n"
    append L " *   chosen or swapped by synthesis or a resizer.  Cells with a reduced-swing\n"
    append L " *   input and a full-swing output are level shifters (LH).\n"
    append L " * Domino constraints, both on falling data against the rising CLK:\n"
    append L " *   setup (non_seq_setup_rising, fall_constraint) = how long before CLK\n"
    append L " *     rises a falling input must have fallen (50 %) so that the output\n"
    append L " *     strays at most [format %g [expr {100*$::ch::GLITCH}]] % of its level from its precharged value;\n"
    append L " *   hold (non_seq_hold_rising, fall_constraint) = how long after CLK rises\n"
    append L " *     a high input must stay high so that CLK -> output moves out by at\n"
    append L " *     most [format %g [expr {100*$::ch::PUSH}]] % of its value with data settled.\n"
    if {[llength $pending]} {
        append L " * Not characterized yet (kinds this characterizer does not handle):\n"
        foreach c $pending { append L " *   $c: [dict get $infos $c why]\n" }
    }
    append L " */\n"
    append L "library ($lib) {\n"
    append L "  technology (cmos);\n  delay_model : table_lookup;\n"
    append L "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
    append L "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
    append L "  define (warmup_cycles, cell, integer);\n  define (previous_vector, timing, string);\n  define (nw_function, pin, string);\n"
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
    foreach n {VPWR VPB VPWRA} { append L "  voltage_map ($n, $vdd);\n" }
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
        set ci [join [lmap x $CIDX_CLK {lindex $SLEWS_FS $x}] ", "]
        set di [join [lmap x $CIDX_DATA {lindex $sl $x}] ", "]
        append L "  lu_table_template (cons_fs_$tag) {\n    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n    index_1 (\"$ci\");\n    index_2 (\"$di\");\n  }\n"
    }
    foreach c $done { append L [lib_cell [dict get $infos $c] [dict get $res $c] $vdd $vcap] }
    append L "}\n"
    return $L
}

proc ch::lib_cell {info r vdd vcap} {
    variable NOM
    set c [dict get $info cell]; set kind [dict get $info kind]
    set L "  cell ($c) {\n"
    if {[dict exists $info status] && [dict get $info status] ne ""} { append L "    /* [string map {*/ * /* /} [dict get $info status]] */\n" }
    append L "    area : [dict get $info area];\n    dont_use : true;\n"
    if {$kind eq "vref"} { append L "    dont_touch : true;\n" }
    set ls [is_level_shifter $info]
    if {$ls} {
        set lo $vdd
        foreach p [dict get $info ins] { set lo [expr {min($lo, [dict get $info level $p])}] }
        append L "    is_level_shifter : true;\n    level_shifter_type : LH;\n"
        append L "    input_voltage_range ([format %.2f $lo], [format %.2f $vdd]);\n    output_voltage_range ([format %.2f $vdd], [format %.2f $vdd]);\n"
    }
    if {[dict exists $r W]} { append L "    warmup_cycles : [dict get $r W];\n" }
    # leakage
    set leak [dict get $r leak]
    set sum 0
    foreach s $leak { set sum [expr {$sum + [lindex $s 1]}] }
    set mean [expr {$sum / [llength $leak]}]
    append L "    cell_leakage_power : [format %.6f [expr {abs($mean) < 5e-7 ? 0.0 : $mean}]];\n"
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
        set t [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell VPWRA backup_power} $p]
        append L "    pg_pin ($p) {\n      voltage_name : $p;\n      pg_type : $t;\n"
        if {$p eq "VPWR" && "VPB" in [dict get $info pg]} { append L "      related_bias_pin : VPB;\n" }
        if {$p eq "VGND" && "VNB" in [dict get $info pg]} { append L "      related_bias_pin : VNB;\n" }
        append L "    }\n"
    }
    set pwr [expr {"VPWRA" in [dict get $info pg] && "VPWR" ni [dict get $info pg] ? "VPWRA" : "VPWR"}]
    if {$kind eq "vref"} {
        set lim [dict get $info vref_limit]
        append L "    pin (V_REF) {\n      direction : output;\n      max_fanout : $lim;\n"
        if {[dict exists $vcap $c]} { append L "      max_capacitance : [format %.6f [lindex [dict get $vcap $c] 0]];\n" }
        append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n    }\n  \}\n"
        return $L
    }
    set lv [dict get $info level]
    # inputs
    set ins [dict get $info ins]
    if {[dict get $info vref_in]} { set ins [lsort [concat $ins V_REF]] }
    foreach p $ins {
        append L "    pin ($p) {\n      direction : input;\n"
        if {$p eq "V_REF"} {
            set cv [dict get $r vrefcap]
            append L "      capacitance : [format %.6f $cv];\n      fanout_load : [dict get $info vref_gates];\n"
            append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n    \}\n"
            continue
        }
        if {$kind eq "domino" && $p eq "CLK"} { append L "      clock : true;\n" }
        set caps [dict get $r cap $p]
        set cr [dict get $caps rise]; set cf [expr {[dict exists $caps fall] ? [dict get $caps fall] : $cr}]
        append L "      capacitance : [format %.6f [expr {max($cr,$cf)}]];\n"
        append L "      rise_capacitance : [format %.6f $cr];\n      fall_capacitance : [format %.6f $cf];\n"
        append L "      max_transition : [fmt [lindex [slews $info $p] end]];\n"
        append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n"
        if {[dict get $lv $p] != $vdd} {
            append L "      input_signal_level : [vname [dict get $lv $p]];\n"
            if {$ls} { append L "      level_shifter_data_pin : true;\n" }
        }
        if {$kind eq "domino" && $p eq "CLK"} {
            set hi 0; set lo 0
            dict for {o x} [dict get $r mpw] { set hi [expr {max($hi, [dict get $x high])}]; set lo [expr {max($lo, [dict get $x low])}] }
            append L "      min_pulse_width_high : [fmt $hi];\n      min_pulse_width_low : [fmt $lo];\n      min_period : [fmt [expr {$hi + $lo}]];\n"
            dict for {key x} [dict get $r clkstates] {
                lassign $x a R F
                set w {}
                dict for {q b} $a { lappend w [expr {$b ? $q : "!$q"}] }
                append L "      internal_power () {\n        when : \"[join $w &]\";\n        related_pg_pin : $pwr;\n"
                append L [table "        " rise_power pwr_slew_fs $R 5] [table "        " fall_power pwr_slew_fs $F 5]
                append L "      }\n"
            }
        }
        if {$kind eq "domino" && $p ne "CLK" && [dict exists $r pinpower $p]} {
            lassign [dict get $r pinpower $p] R F
            append L "      internal_power () {\n        related_pg_pin : $pwr;\n"
            append L [table "        " rise_power pwr_slew_[stag $info $p] [lrepeat 5 $R] 5] [table "        " fall_power pwr_slew_[stag $info $p] [lrepeat 5 $F] 5]
            append L "      }\n"
        }
        if {$kind eq "domino" && $p ne "CLK" && [dict exists $r cons $p]} {
            set k [dict get $r cons $p]
            foreach {type tt} {setup non_seq_setup_rising hold non_seq_hold_rising} {
                append L "      timing () {\n        related_pin : CLK;\n        timing_type : $tt;\n"
                append L [table "        " fall_constraint cons_fs_[stag $info $p] [lmap x [dict get $k $type] {lindex $x 2}] [llength $::ch::CIDX_DATA]] "      }\n"
            }
        }
        append L "    }\n"
    }
    # outputs
    set arcs [arcs $info]
    foreach o [dict get $info outs] {
        set d [dict get $info lscale $o]
        # a plain buffer that is no level shifter (ssd_clkdly_1: a delay)
        # states its function as nw_function: with a Liberty function a
        # resizer takes it for a buffer and removes it (checks/libresize.tcl)
        set fa [expr {[is_plain_buffer $info $o] ? "nw_function" : "function"}]
        append L "    pin ($o) {\n      direction : output;\n      $fa : \"[dict get $info func $o]\";\n"
        append L "      max_capacitance : [format %.6f [max_cap $info $r $o]];\n"
        append L "      max_transition : [fmt [max_trans $info $o]];\n"
        append L "      related_power_pin : $pwr;\n      related_ground_pin : VGND;\n"
        if {[dict get $lv $o] != $vdd} { append L "      output_signal_level : [vname [dict get $lv $o]];\n" }
        set ai -1
        foreach a $arcs {
            incr ai
            if {[dict get $a out] ne $o} continue
            set p [dict get $a pin]
            set st [stag $info $p]
            set groups ""
            unset -nocomplain pva pvb
            foreach e [lsort [dict keys [dict get $a edges]]] {
                set ed [dict get $a edges $e]
                set g [dict get $r grid $ai,$e]
                set orf [dict get $ed out]
                set cr [expr {$orf eq "rise" ? "cell_rise" : "cell_fall"}]
                set tr [expr {$orf eq "rise" ? "rise_transition" : "fall_transition"}]
                set tabs [table "        " $cr del_${st}_[xname $d] [dict get $g delay] 5][table "        " $tr del_${st}_[xname $d] [dict get $g trans] 5]
                set pv "        previous_vector : \"[vtext [dict get $r prev $ai,$e]]\";\n"
                if {[dict get $a kind] eq "clk"} {
                    append L "      timing () {\n        related_pin : CLK;\n        timing_type : [dict get $ed type];\n$pv$tabs      }\n"
                } else {
                    append groups $tabs
                    if {$e eq "a"} { set pva $pv } else { set pvb $pv }
                }
            }
            if {$groups ne ""} {
                set tt [dict get $a edges a type]
                # one previous vector per timing group: a comb arc's two edges may differ
                set pvs $pva
                if {[info exists pvb] && $pvb ne $pva} {
                    set pvs "        previous_vector : \"rise input: [vtext [dict get $r prev $ai,a]]; fall input: [vtext [dict get $r prev $ai,b]]\";\n"
                }
                append L "      timing () {\n        related_pin : $p;\n        timing_sense : [dict get $a sense];\n        timing_type : $tt;\n$pvs$groups      }\n"
            }
        }
        dict for {p rf} [dict get $r power $o] {
            append L "      internal_power () {\n        related_pin : $p;\n        related_pg_pin : $pwr;\n"
            append L [table "        " rise_power pwr_[stag $info $p]_[xname $d] [dict get $rf rise] 5]
            append L [table "        " fall_power pwr_[stag $info $p]_[xname $d] [dict get $rf fall] 5]
            append L "      }\n"
        }
        append L "    }\n"
    }
    return "$L  }\n"
}

proc ch::write_atomic {file text} {
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $file.tmp $file
}

# modes:
#   CORNER OUT.lib CELL...            characterize the cells, write one Liberty
#   -cell CORNER OUT.tcl CELL         characterize one cell, keep its results
#                                     (a Tcl list {info res}) for -merge
#   -merge CORNER OUT.lib RES.tcl...  one Liberty from per-cell results
proc ch::main {argv} {
    set jobs ""; set mode lib; set pos {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        switch -- $a {
            -jobs { incr k; set jobs [lindex $argv $k]; if {![string is integer -strict $jobs] || $jobs < 1} usage }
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
                if {[dict get $i corner] ne $corner} { sim::die "$f was characterized at [dict get $i corner], not $corner" 2 }
                # the functions as this characterizer writes them, from the model
                if {[dict get $i kind] in {domino comb}} {
                    dict set i func [functions $::ch::ROOT/verilog/$c.v [dict get $i outs] [expr {[dict get $i kind] eq "domino" ? "CLK" : ""}]]
                }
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
