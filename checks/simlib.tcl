# Helpers shared by the ngspice benches (checks/sim.tcl, char/ and reports).
namespace eval sim {}

proc sim::die {msg {code 1}} { puts stderr "newswing: $msg"; exit $code }

# tt_025C_1v80 -> {tt 25 1.80}; the kit's corner names only.
proc sim::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $name -> p neg t v1 v2]} {
        sim::die "bad corner name '$name' (expected e.g. tt_025C_1v80, ss_100C_1v80, ff_n40C_1v80)" 2
    }
    set t [scan $t %d]
    if {$neg eq "n"} { set t [expr {-$t}] }
    return [list $p $t "$v1.$v2"]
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

# Run ngspice on deck `file` in its folder; returns stdout.
proc sim::ngspice {file} {
    set dir [file dirname $file]
    file copy -force [file normalize $::env(NW_BUILD)/models/spiceinit] $dir/.spiceinit
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $file] 2>@1} out]
    cd $here
    set fh [open $file.log w]; puts $fh $out; close $fh
    if {[regexp -line {^Error|fatal error} $out]} { sim::die "ngspice failed on $file (see $file.log)" }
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
        if {$v != $prev} { append s " [format %.4g $t] $prev [format %.4g [expr {$t+$edge}]] $v" }
        set prev $v
    }
    return "$s)"
}

# Build and run the functional deck.  Returns {t vector clk {outs...}} per
# sample.  seq: vector indices (bits of `data`, MSB first).
proc sim::run {cell pex work proc temp vdd vref vih ins data outs seq domino} {
    set edge 50e-12
    set T [expr {$domino ? 10e-9 : 5e-9}]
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
            lappend samples [list [expr {$ts+$T/2-0.2e-9}] $v 0]
            lappend samples [list [expr {$ts+$T-0.2e-9}] $v 1]
        } else {
            lappend samples [list [expr {$ts+$T-0.2e-9}] $v x]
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
    puts $fh ".tran 20p [format %.4g $tstop]\n.control\nrun"
    set j 0
    foreach s $samples {
        foreach o $outs { puts $fh "meas tran m${j}_$o FIND v($o) AT=[format %.5g [lindex $s 0]]" }
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    set out [ngspice $f]
    set res {}
    set j 0
    foreach s $samples {
        set vals {}
        foreach o $outs {
            if {![regexp -nocase "m${j}_$o\\s*=\\s*(\\S+)" $out -> v]} { sim::die "no sample m${j}_$o in $f.log" }
            lappend vals $v
        }
        lassign $s t vec clk
        if {$clk eq "x"} { set clk "" }
        lappend res [list $t $vec $clk $vals]
        incr j
    }
    return $res
}
