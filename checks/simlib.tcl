# Helpers shared by the ngspice benches (checks/sim.tcl, char/ and reports).
namespace eval sim {}

proc sim::die {msg {code 1}} { puts stderr "newswing: $msg"; exit $code }

# tt_025C_1v80 -> {tt 25 1.80}; the kit's corner names only: a process
# corner the kit models (libs.tech/combined/corners/<p>.spice), a temperature
# in -40..125 C, a supply within the range of the kit's standard-cell
# Liberty files (libs.ref/sky130_fd_sc_hd/lib: 1.28 .. 1.95 V).  Anything
# else dies with one line (exit 2).
proc sim::corner {name} {
    set bad "bad corner name '$name'"
    if {![regexp {^(tt|ss|ff|sf|fs)_(?:(n)(\d\d)|()(\d\d\d))C_(\d)v(\d\d)$} $name -> p neg t neg2 t2 v1 v2]} {
        sim::die "$bad (expected <tt|ss|ff|sf|fs>_<nTT|TTT>C_<V>v<VV>, e.g. tt_025C_1v80, ss_100C_1v80, ff_n40C_1v80)" 2
    }
    if {$neg eq ""} { set t $t2 }
    set t [scan $t %d]
    if {$neg eq "n"} { set t [expr {-$t}] }
    if {$t < -40 || $t > 125} { sim::die "$bad: temperature $t C outside the kit's -40..125 C" 2 }
    lassign [sim::kit_vdd_range] vlo vhi
    set v "$v1.$v2"
    if {$v < $vlo - 1e-9 || $v > $vhi + 1e-9} { sim::die "$bad: VDD $v V outside the kit's $vlo..$vhi V" 2 }
    return [list $p $t $v]
}
# the supply range the kit's sky130_fd_sc_hd Liberty files span (from their
# names, e.g. sky130_fd_sc_hd__ss_n40C_1v28.lib)
proc sim::kit_vdd_range {} {
    variable vdd_range
    if {[info exists vdd_range]} { return $vdd_range }
    set vs {}
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
        foreach f [glob -nocomplain $::env(PDK_ROOT)/$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib] {
            if {[regexp {_(\d)v(\d\d)(_\w+)?\.lib$} $f -> a b]} { lappend vs "$a.$b" }
        }
    }
    if {![llength $vs]} { sim::die "no sky130_fd_sc_hd Liberty files under \$PDK_ROOT to take the supply range from" 2 }
    set vs [lsort -real $vs]
    set vdd_range [list [lindex $vs 0] [lindex $vs end]]
}

# The largest time step of the logic and level benches (sim.tcl, levels.tcl,
# chain.tcl), which sample settled levels at the end of each phase: with
# 100 ps instead of the 20 ps print step, ssd_fa_sum_1's 2.6 us run took a
# third of the time, its samples moved by at most 0.1 mV and its delays by
# at most 0.5 %.  (The Liberty's tables keep 20 ps: transitions need it.)
set sim::TMAX 100p

# The stated clock of the domino cells at a corner: the period (s) of a
# 50 % duty cycle clock (precharge = CLK low, the first half) at which every
# cell is signed off (checks/sim.tcl) and which the Liberty files state as
# the minimum period (2x min_pulse_width).  One value for every corner
# unless a corner is listed in sim::period_at (measured limits, reports/corners.md).
set sim::period_default 10e-9
array set sim::period_at {}
proc sim::period {corner} {
    sim::corner $corner
    if {[info exists sim::period_at($corner)]} { return $sim::period_at($corner) }
    return $sim::period_default
}

# The reduced-swing levels at a corner, as measured by checks/levels.tcl
# (build/levels/<corner>.tcl): dict with vdd, margin, vih (highest switching
# point of any reduced-swing input), vil, vin (= vih + margin: the level
# reduced-swing outputs must reach and inputs are checked at), vol.
proc sim::levels {corner} {
    sim::corner $corner
    set f [file normalize $::env(NW_BUILD)/levels/$corner.tcl]
    if {![file exists $f]} { sim::die "no levels for $corner ($f: make $f)" 2 }
    set d [dict create]
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach line [split $txt \n] {
        if {[regexp {^set (\w+) (.*)$} $line -> k v]} { dict set d $k [lindex $v 0] }
    }
    return $d
}

# The reduced-swing families: cells whose reduced-swing outputs drive one
# another's reduced-swing inputs.  rjb_ (Rjoub's output clamp) is one; ssd_
# and ssdv_ (the proposed circuit, either body tie) are the other.  A
# receiver (reduced-swing inputs, full-swing outputs: ssd_rcv_*) takes the
# outputs of either family.  A reduced-swing net joins cells of one family
# (and receivers); the levels are per family (checks/levels.tcl).
proc sim::family {cell} { return [expr {[string match rjb_* $cell] ? "rjb" : "ssd"}] }
set sim::families {ssd rjb}
# The levels a cell is checked at: its family's (a receiver: the lowest of
# every family's, since any may drive it).  group: a family or "rcv".
# Returns dict vdd, margin, vih, vil, vin, vol, vrest (as sim::levels).
proc sim::group_levels {corner group} {
    set d [sim::levels $corner]
    set out [dict create vdd [dict get $d vdd] margin [dict get $d margin]]
    foreach k {vih vil vin vol vrest} {
        if {![dict exists $d ${k}_$group]} { sim::die "levels of $corner: no $k for $group (build/levels/$corner.tcl is older than checks/levels.tcl: make it again)" 2 }
        dict set out $k [dict get $d ${k}_$group]
    }
    return $out
}

# {dir name dir name ...} of an ANSI-style Verilog module header
proc sim::verilog_ports {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {//[^\n]*} $txt {} txt
    if {![regexp {module\s+\w+\s*\(([^)]*)\)} $txt -> plist]} { sim::die "no module header in $file" }
    set out {}
    foreach p [split $plist ,] {
        set w [regexp -all -inline {\w+} $p]
        lappend out [lindex $w 0] [lindex $w end]
    }
    return $out
}

# dict: input word (bits in `ins` order) -> output word (bits in `outs`
# order), evaluated by Icarus Verilog on the cell's model.
proc sim::truth_table {cell vfile ins outs work} {
    set n [llength $ins]
    set tb $work/tb.v
    set fh [open $tb w]
    puts $fh "`timescale 1ns/1ps\nmodule tb;"
    puts $fh "  reg \[[expr {$n-1}]:0\] v; integer i;"
    set conns {}
    set k [expr {$n-1}]
    foreach i $ins { lappend conns ".$i\(v\[$k\])"; incr k -1 }
    foreach o $outs { puts $fh "  wire $o;"; lappend conns ".$o\($o\)" }
    if {[lsearch -exact [lmap {d x} [verilog_ports $vfile] {set x}] V_REF] >= 0} { lappend conns ".V_REF(1'b1)" }
    puts $fh "  $cell dut ([join $conns ", "]);"
    puts $fh "  initial begin for (i = 0; i < [expr {1<<$n}]; i = i + 1) begin v = i; #1 \$display(\"%b [join [lrepeat [llength $outs] %b] {}]\", v, [join $outs ", "]); end end"
    puts $fh "endmodule"
    close $fh
    if {[catch {exec iverilog -o $work/tb.vvp $tb $vfile 2>@1} e]} { sim::die "iverilog on $vfile: $e" }
    set table [dict create]
    foreach line [split [exec vvp -n $work/tb.vvp] \n] {
        if {[regexp {^([01]+) ([01xz]+)$} $line -> i o]} { dict set table $i $o }
    }
    if {[dict size $table] != (1<<$n)} { sim::die "model $vfile gave [dict size $table] rows, expected [expr {1<<$n}]" }
    return $table
}

# machine-readable lines of a schematic header:
#   * @swing <pin> <corner> <low> <high>
#   * @vih <corner> <level>
proc sim::header {file} {
    set h [dict create]
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\*\s*@swing\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> p c lo hi]} { dict set h swing $p $c [list $lo $hi] }
        if {[regexp {^\*\s*@vih\s+(\S+)\s+(\S+)} $line -> c v]} { dict set h vih $c $v }
    }
    close $fh
    return $h
}

proc sim::models {proc} {
    set m [file normalize $::env(NW_BUILD)/models/$proc.spice]
    if {![file exists $m]} { sim::die "no model file $m (run make models)" 2 }
    return $m
}

# The models' .spiceinit (ngspice reads it from the deck's folder) put into
# dir: copied under a name of its own, then renamed, so that benches running
# in parallel in one folder never see it half-written.
proc sim::spiceinit {dir} {
    set tmp $dir/.spiceinit.[pid]
    file copy -force [file normalize $::env(NW_BUILD)/models/spiceinit] $tmp
    file rename -force $tmp $dir/.spiceinit
}

# Run ngspice on deck `file` in its folder (checks/ngspice.sh); returns its
# output (also in file.log).
# (meas: 1 = a .meas that finds nothing is no error: "Error: measure ...")
proc sim::ngspice {file {meas 0}} {
    set dir [file dirname $file]
    spiceinit $dir
    catch {exec [file normalize $::env(NW_ROOT)/checks/ngspice.sh] $file $file.log}
    set fh [open $file.log]; set out [read $fh]; close $fh
    set chk $out
    if {$meas} { regsub -all -line {^Error: measure .*$} $chk {} chk }
    if {[regexp -line {^Error|fatal error} $chk]} { sim::die "ngspice failed on $file (see $file.log)" }
    return $out
}

# V_REF for n = 1: one diode-connected nfet_01v8 (W 0.65, L 0.15, body on
# VGND) from VPWR, 1 nA bleed to VGND, DC.
proc sim::vref_n1 {proc temp vdd work} {
    set f $work/vref.sp
    set fh [open $f w]
    puts $fh "* V_REF n=1\n.include [models $proc]\n.temp $temp"
    puts $fh "Vdd vdd 0 $vdd\nXd vdd vdd vref 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nIb vref 0 1n"
    puts $fh ".control\nop\nprint v(vref)\n.endc\n.end"
    close $fh
    set out [ngspice $f]
    if {![regexp {v\(vref\)\s*=\s*(\S+)} $out -> v]} { sim::die "no V_REF level in $f.log" }
    return $v
}

# Instance line for the extracted cell, nodes named as its ports.
proc sim::instance {pex cell} {
    set fh [open $pex]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt
    if {![regexp -line "^\\.subckt $cell (.*)\$" $txt -> plist]} { sim::die "no .subckt $cell in $pex" }
    return "Xdut [string trim $plist] $cell"
}

# PWL source text for a list of {time level} breakpoints (step edges of
# `edge` seconds).
proc sim::pwl {name node pts edge} {
    set s "V$name $node 0 PWL(0 [lindex $pts 0 1]"
    set prev [lindex $pts 0 1]
    foreach p [lrange $pts 1 end] {
        lassign $p t v
        if {$v != $prev} { append s " [format %.12g $t] $prev [format %.12g [expr {$t+$edge}]] $v" }
        set prev $v
    }
    return "$s)"
}

# Build and run the functional deck.  Returns {t vector clk {outs...}
# {delays...}} per sample (delay: from the CLK edge, or for cells without
# CLK the input edge, that starts the sample's phase to the output crossing
# a threshold (VDD/2 for full-swing outputs, the one given in rsout for
# reduced-swing ones), "" if it did not cross in that phase).
# seq: vector indices (bits of `data`, MSB first).  T: the period (domino) or
# the time per vector (others); default 10 ns / 5 ns.  rsout: dict of the
# reduced-swing outputs -> the level their delays are measured at.
proc sim::run {cell pex work proc temp vdd vref vih ins data outs seq domino {T ""} {rsout {}}} {
    set edge 50e-12
    if {$T eq ""} { set T [expr {$domino ? 10e-9 : 5e-9}] }
    set t0 $T
    set nd [llength $data]
    set samples {}
    foreach i $ins { set pts($i) [list [list 0 0]] }
    set k 0
    foreach v $seq {
        set ts [expr {$t0 + $k*$T}]
        foreach i $data {
            set b [expr {($v >> ($nd-1-[lsearch -exact $data $i])) & 1}]
            lappend pts($i) [list [expr {$ts + 0.5e-9}] [expr {$b ? $vih : 0}]]
        }
        if {$domino} {
            lappend pts(CLK) [list $ts 0] [list [expr {$ts+$T/2}] $vdd]
            lappend samples [list [expr {$ts+$T/2-0.2e-9}] $v 0 $ts]
            lappend samples [list [expr {$ts+$T-0.2e-9}] $v 1 [expr {$ts+$T/2}]]
        } else {
            lappend samples [list [expr {$ts+$T-0.2e-9}] $v x [expr {$ts+0.5e-9}]]
        }
        incr k
    }
    if {$domino} { lappend pts(CLK) [list [expr {$t0+$k*$T}] 0] }
    set tstop [expr {$t0 + $k*$T}]
    set f $work/func_[string map {. p} [format %.3f $vih]].sp
    set fh [open $f w]
    puts $fh "* $cell functional check\n.include [models $proc]\n.include $pex\n.temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\nVvref V_REF 0 $vref"
    puts $fh [instance $pex $cell]
    foreach o $outs { puts $fh "Cl$o $o 0 5f" }
    foreach i $ins { puts $fh [pwl $i $i $pts($i) $edge] }
    puts $fh ".tran 20p [format %.12g $tstop] 0 $sim::TMAX\n.control\nrun"
    set j 0
    set hx [format %.4g [expr {$vdd/2.0}]]
    foreach s $samples {
        lassign $s t - - tp
        foreach o $outs {
            puts $fh "meas tran m${j}_$o FIND v($o) AT=[format %.12g $t]"
            # the phase's start edge (CLK 50 %, or the input edge) to the output at half level
            set th [expr {[dict exists $rsout $o] ? [format %.4g [dict get $rsout $o]] : $hx}]
            set trig [expr {$domino ? "TRIG v(CLK) VAL=$hx CROSS=1 TD=[format %.12g [expr {$tp-0.2e-9}]]" : "TRIG AT=[format %.12g $tp]"}]
            puts $fh "meas tran d${j}_$o $trig TARG v($o) VAL=$th CROSS=1 TD=[format %.12g $tp]"
        }
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    set out [ngspice $f 1]
    set res {}
    set j 0
    foreach s $samples {
        set vals {}; set dls {}
        lassign $s t vec clk tp
        foreach o $outs {
            if {![regexp -nocase "m${j}_$o\\s*=\\s*(\\S+)" $out -> v]} { sim::die "no sample m${j}_$o in $f.log" }
            lappend vals $v
            set d ""
            if {[regexp -nocase "d${j}_$o\\s*=\\s*(\\S+)" $out -> x] && [string is double -strict $x] && $x > 0 \
                && $x < $t - $tp} { set d $x }
            lappend dls $d
        }
        if {$clk eq "x"} { set clk "" }
        lappend res [list $t $vec $clk $vals $dls]
        incr j
    }
    return $res
}

# de Bruijn sequence B(k, 2) (cyclic, length k*k): every ordered pair of the
# symbols 0..k-1 appears once as consecutive elements (with wrap-around).
# Built as an Eulerian circuit of the complete digraph with loops.
proc sim::debruijn {k} {
    for {set i 0} {$i < $k} {incr i} { set next($i) 0 }
    # Hierholzer: follow unused edges i -> next(i)
    set stack {0}; set circ {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $k} {
            set w $next($v); incr next($v)
            lappend stack $w
        } else {
            lappend circ $v
            set stack [lrange $stack 0 end-1]
        }
    }
    # circ is the closed circuit reversed, k*k+1 long; drop the closing vertex
    return [lrange [lreverse $circ] 0 end-1]
}

# Outputs whose every channel path to VPWR passes an nFET with its gate on
# V_REF (a clamp): the reduced-swing outputs, from the schematic's devices.
proc sim::reduced_outputs {sch cell outs} {
    set fh [open $sch]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt
    set in 0; set edges {}
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^X} $line]} continue
        lassign [regexp -all -inline {\S+} $line] - d g s b model
        if {[string match *nfet* $model] && $g eq "V_REF"} continue
        lappend edges $d $s
    }
    set red {}
    foreach o $outs {
        set seen [list $o]; set todo [list $o]; set full 0
        while {[llength $todo] && !$full} {
            set todo [lassign $todo x]
            foreach {a b} $edges {
                foreach {p q} [list $a $b $b $a] {
                    if {$p ne $x || $q in $seen} continue
                    if {$q in {VPWR VPB}} { set full 1; break }
                    lappend seen $q
                    if {$q ni {VGND VNB}} { lappend todo $q }
                }
            }
        }
        if {!$full} { lappend red $o }
    }
    return $red
}

# DC resting level of every output some input word raises: inputs (and CLK)
# at VDD for the 1 bits, 0 for the others; the highest over the words.
# Returns dict output -> level.
proc sim::rest_levels {cell pex work proc temp vdd vref ins outs table} {
    set f $work/rest.sp
    set fh [open $f w]
    puts $fh "* $cell resting levels\n.include [models $proc]\n.include $pex\n.temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\nVvref V_REF 0 $vref"
    puts $fh [instance $pex $cell]
    foreach i $ins { puts $fh "V$i $i 0 0" }
    puts $fh ".control"
    set j 0; set want {}
    dict for {w o} $table {
        if {[string first 1 $o] < 0} continue
        if {"CLK" in $ins && [string index $w [lsearch -exact $ins CLK]] ne "1"} continue
        foreach i $ins b [split $w ""] { puts $fh "alter v$i dc=[expr {$b ? $vdd : 0}]" }
        puts $fh "op"
        foreach x $outs b [split $o ""] {
            if {$b} { puts $fh "let r${j}_$x = v($x)\nprint r${j}_$x"; lappend want r${j}_$x $x }
        }
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    set out [ngspice $f]
    set res [dict create]
    foreach {k x} $want {
        if {![regexp -nocase "$k\\s*=\\s*(\\S+)" $out -> v]} continue
        if {![dict exists $res $x] || $v > [dict get $res $x]} { dict set res $x $v }
    }
    return $res
}

# "10n" -> 1e-08 (SPICE suffixes f p n u m)
proc sim::num {x} {
    if {[regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m)?$} $x -> v u]} {
        return [expr {$v * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $u]]}]
    }
    sim::die "not a number: $x" 2
}

# DC current drawn from VPWR with input `pin` at each level of `pts` (the
# other inputs at 0), V_REF at vref: list of amperes
proc sim::static_current {cell pex work proc temp vdd vref ins pin pts} {
    set f $work/istatic_$pin.sp
    set fh [open $f w]
    puts $fh "* $cell static current\n.include [models $proc]\n.include $pex\n.temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\nVvref V_REF 0 $vref"
    puts $fh [instance $pex $cell]
    foreach i $ins { puts $fh "V$i $i 0 0" }
    puts $fh ".control"
    set j 0
    foreach v $pts {
        puts $fh "alter v$pin dc=$v\nop\nlet i$j = -i(vvpwr)\nprint i$j"
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    set out [ngspice $f]
    set res {}
    for {set j 0} {$j < [llength $pts]} {incr j} {
        if {![regexp -nocase "\\yi$j\\s*=\\s*(\\S+)" $out -> x]} { sim::die "no static current i$j in $f.log" }
        lappend res $x
    }
    return $res
}
