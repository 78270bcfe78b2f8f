# Functional sign-off of one cell on its Magic extraction with parasitics
# (build/ext/<cell>.pex.spice), in ngspice, at one corner:
#   - every input vector, entered from every other vector, gives the output
#     that the cell's Verilog model gives (iverilog evaluates the model);
#   - a domino cell (it has a CLK input) is checked at the end of precharge
#     (CLK low) and of evaluation (CLK high), with the data inputs changed
#     during precharge;
#   - an output with a stated swing (schematic header line
#     "* @swing <pin> <corner> <low> <high>") must be high inside that band;
#     other outputs must reach 90 % of VDD.  Low means <= 10 % of VDD.
#   - data inputs are driven at VDD and, if the header states
#     "* @vih <corner> <level>", also at that reduced-swing level.
# V_REF is an ideal source at the n = 0 level (VDD).
#
# usage: tclsh checks/sim.tcl CELL CORNER [n]   (n = 0 or 1; for n = 1 V_REF
#        is the DC level of a diode-connected nfet_01v8 from VPWR, measured
#        at the same corner with a 1 nA bleed)
# Writes build/sim/<cell>.<corner>.n<n>.txt; exit 1 when the check fails.

source [file join [file dirname [info script]] simlib.tcl]

lassign $argv cell corner n
if {$n eq ""} { set n 0 }
if {$cell eq "" || $corner eq ""} { sim::die "usage: tclsh checks/sim.tcl CELL CORNER \[n\]" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set pex $build/ext/$cell.pex.spice
set sch $build/sch/$cell.spice
set vmod $::env(NW_ROOT)/verilog/$cell.v
foreach f [list $pex $sch $vmod] { if {![file exists $f]} { sim::die "sim $cell: missing $f" 2 } }

set work $build/sim/$cell.$corner.n$n
file delete -force $work
file mkdir $work
set ports [sim::verilog_ports $vmod]
set ins {}; set outs {}
foreach {dir name} $ports {
    if {$name eq "V_REF"} continue
    if {$dir eq "input"} { lappend ins $name } else { lappend outs $name }
}
set table [sim::truth_table $cell $vmod $ins $outs $work]
set hdr [sim::header $sch]
set domino [expr {"CLK" in $ins}]
set data [expr {$domino ? [lsearch -all -inline -not -exact $ins CLK] : $ins}]

set vref [expr {$n == 0 ? $vdd : [sim::vref_n1 $proc $temp $vdd $work]}]
set levels [list $vdd]
if {[dict exists $hdr vih $corner]} { lappend levels [dict get $hdr vih $corner] }

set rows {}
set fail 0
set swing [dict create]
foreach vih $levels {
    # vector sequence: every vector entered from every other one
    set nv [expr {1 << [llength $data]}]
    set seq {}
    for {set a 0} {$a < $nv} {incr a} { for {set b 0} {$b < $nv} {incr b} { lappend seq $a $b } }
    set samples [sim::run $cell $pex $work $proc $temp $vdd $vref $vih $ins $data $outs $seq $domino]
    foreach s $samples {
        lassign $s t vec clk vals
        # expected outputs from the model: input word in $ins order
        set word {}
        foreach i $ins {
            if {$i eq "CLK"} { append word $clk } else {
                set k [lsearch -exact $data $i]
                append word [expr {($vec >> ([llength $data]-1-$k)) & 1}]
            }
        }
        set exp [dict get $table $word]
        set j 0
        foreach o $outs v $vals {
            set e [string index $exp $j]; incr j
            if {[dict exists $hdr swing $o $corner]} {
                lassign [dict get $hdr swing $o $corner] lo hi
            } else { set lo [expr {0.9*$vdd}]; set hi [expr {$vdd+0.05}] }
            if {$e == 1} {
                set ok [expr {$v >= $lo && $v <= $hi}]
                dict lappend swing $o $v
            } else { set ok [expr {$v <= 0.1*$vdd}] }
            if {!$ok} { incr fail }
            lappend rows [format "%8.2f ns  vih=%.3f  %s=%s  %s: %.3f V expect %s %s" \
                [expr {$t*1e9}] $vih [join $ins ""] $word $o $v $e [expr {$ok ? "ok" : "FAIL"}]]
        }
    }
}
set out $build/sim/$cell.$corner.n$n.txt
set fh [open $out w]
puts $fh "cell $cell corner $corner process $proc temp $temp vdd $vdd n $n vref [format %.3f $vref]"
dict for {o vs} $swing {
    set vs [lsort -real $vs]
    puts $fh "swing $o high [format %.3f [lindex $vs 0]] .. [format %.3f [lindex $vs end]] V"
}
foreach r $rows { puts $fh $r }
puts $fh [expr {$fail ? "result FAIL ($fail samples)" : "result PASS"}]
close $fh
if {$fail} {
    puts stderr "newswing: sim $cell $corner n=$n: $fail samples wrong (see $out)"
    exit 1
}
puts "sim $cell $corner n=$n: pass"
