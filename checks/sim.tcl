# Functional sign-off of one cell on its Magic extraction with parasitics
# (build/ext/<cell>.pex.spice), in ngspice, at any corner the kit models
# (sim::corner rejects other names):
#   - every input vector, entered from every other vector (one de Bruijn
#     sequence: every ordered pair once), gives the output that the cell's
#     Verilog model gives (iverilog evaluates the model);
#   - a domino cell (it has a CLK input) runs on the stated clock of the
#     corner (sim::period; CLK low = precharge first) and is checked at the
#     end of precharge and of evaluation, with the data inputs changed
#     during precharge; other cells are checked at the end of each vector
#     (half the period);
#   - the levels are the corner's, measured by the flow (checks/levels.tcl,
#     build/levels/<corner>.tcl), of the cell's family (sim::family; a
#     receiver takes the lowest of every family's): vin = the highest
#     switching point of any reduced-swing input of the family or of a
#     receiver + 0.10 V.
#     * data inputs are driven at VDD and, for a cell of the reduced-swing
#       families (it has a V_REF pin), also at vin;
#     * a reduced-swing output (every path from it to VPWR passes an nFET
#       whose gate is V_REF: the clamp; found in the schematic) must be high
#       at >= vin and <= VDD + 0.05 V, i.e. it reaches every reduced-swing
#       input it may drive with 0.10 V above its switching point; other
#       outputs >= 90 % of VDD; low means <= vol (10 % of VDD, or less if an
#       input switches below 0.2 VDD).
#   - measured and reported (build/sim/<cell>.<corner>.n<n>.txt): each
#     reduced-swing output's swing band, from its lowest high sample to its
#     resting level (DC, each word that raises it, inputs and CLK at VDD),
#     and the worst delay of each output edge (from the CLK edge at VDD/2
#     that starts the phase, or the input edge for cells without CLK, to
#     the output at half its level: VDD/2, or vin/2 for reduced-swing
#     outputs).
# V_REF is an ideal source at the n = 0 level (VDD).
#
# usage: tclsh checks/sim.tcl CELL CORNER [n]   (n = 0 or 1; for n = 1 V_REF
#        is the DC level of a diode-connected nfet_01v8 from VPWR, measured
#        at the same corner with a 1 nA bleed; reported, not signed off)
# Writes build/sim/<cell>.<corner>.n<n>.txt; exit 1 when the check fails,
# 2 when it cannot run.

source [file join [file dirname [info script]] simlib.tcl]

lassign $argv cell corner n
if {$n eq ""} { set n 0 }
if {$cell eq "" || $corner eq "" || $n ni {0 1}} { sim::die "usage: tclsh checks/sim.tcl CELL CORNER \[0|1\]" 2 }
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
set ins {}; set outs {}; set hasref 0
foreach {dir name} $ports {
    if {$name eq "V_REF"} { set hasref 1; continue }
    if {$dir eq "input"} { lappend ins $name } else { lappend outs $name }
}
set table [sim::truth_table $cell $vmod $ins $outs $work]
set domino [expr {"CLK" in $ins}]
set data [expr {$domino ? [lsearch -all -inline -not -exact $ins CLK] : $ins}]
set rsout [sim::reduced_outputs $sch $cell $outs]
# the levels of the cell's family (a receiver: the lowest of every family's;
# a cell without V_REF: the library's)
set group [expr {!$hasref ? "library" : (![llength $rsout] ? "rcv" : [sim::family $cell])}]
set lv [expr {$group eq "library" ? [sim::levels $corner] : [sim::group_levels $corner $group]}]
set vin [dict get $lv vin]
set vol [dict get $lv vol]
# delays of reduced-swing outputs are measured at half the level they must reach
set rsth [dict create]
foreach o $rsout { dict set rsth $o [expr {$vin/2.0}] }

set vref [expr {$n == 0 ? $vdd : [sim::vref_n1 $proc $temp $vdd $work]}]
set levels [list $vdd]
if {$hasref && [llength $data]} { lappend levels $vin }
set T [expr {$domino ? [sim::period $corner] : [sim::period $corner]/2.0}]

# every ordered pair of vectors once: de Bruijn sequence B(nv, 2), closed
set nv [expr {1 << [llength $data]}]
set seq [sim::debruijn $nv]
lappend seq [lindex $seq 0]

set rows {}
set fail 0
set swing [dict create]
set delay [dict create]
foreach vih $levels {
    set samples [sim::run $cell $pex $work $proc $temp $vdd $vref $vih $ins $data $outs $seq $domino $T $rsth]
    foreach s $samples {
        lassign $s t vec clk vals dl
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
        foreach o $outs v $vals d $dl {
            set e [string index $exp $j]; incr j
            if {$o in $rsout} { set lo $vin } else { set lo [expr {0.9*$vdd}] }
            set hi [expr {$vdd+0.05}]
            if {$e == 1} {
                set ok [expr {$v >= $lo && $v <= $hi}]
                dict lappend swing $o $v
                set key "$o rise"
            } else { set ok [expr {$v <= $vol}]; set key "$o fall" }
            if {$d ne "" && (![dict exists $delay $key] || $d > [dict get $delay $key])} { dict set delay $key $d }
            if {!$ok} { incr fail }
            lappend rows [format "%8.2f ns  vih=%.3f  %s=%s  %s: %.3f V expect %s %s" \
                [expr {$t*1e9}] $vih [join $ins ""] $word $o $v $e [expr {$ok ? "ok" : "FAIL"}]]
        }
    }
}
# stated fall times ("* @fall <pin> <fraction>" in the schematic): the
# output's worst fall delay within that fraction of the precharge phase
# (half the stated clock)
set fh [open $sch]; set stxt [read $fh]; close $fh
foreach {- o fr} [regexp -all -inline -line {^\*\s*@fall\s+(\S+)\s+(\S+)} $stxt] {
    set lim [expr {$fr*[sim::period $corner]/2.0}]
    set d [expr {[dict exists $delay "$o fall"] ? [dict get $delay "$o fall"] : ""}]
    set ok [expr {$d ne "" && $d <= $lim}]
    if {!$ok} { incr fail }
    lappend rows [format "fall %s: worst %s ps, stated <= %.2f of the precharge phase = %.0f ps: %s" $o \
        [expr {$d eq "" ? "none" : [format %.0f [expr {$d*1e12}]]}] $fr [expr {$lim*1e12}] [expr {$ok ? "ok" : "FAIL"}]]
}
# stated static current ("* @istatic <pin> <extra>"): with the pin held
# (DC) anywhere a library output sits -- 0, vol, the lowest resting level of
# a reduced-swing output (vrest), halfway to VDD, VDD -- the VPWR current
# stays within <extra> of the larger of its values at 0 and at VDD (the
# cell's leakage): no current flows through the cell from a held level
foreach {- p ex} [regexp -all -inline -line {^\*\s*@istatic\s+(\S+)\s+(\S+)} $stxt] {
    set vr [dict get $lv vrest]
    set pts [list 0 $vol $vr [expr {($vr+$vdd)/2.0}] $vdd]
    set cur [sim::static_current $cell $pex $work $proc $temp $vdd $vref $ins $p $pts]
    set base [expr {max([lindex $cur 0], [lindex $cur end])}]
    set lim [expr {$base + [sim::num $ex]}]
    set worst 0; set at 0
    foreach v $pts i $cur { if {$i > $worst} { set worst $i; set at $v } }
    set ok [expr {$worst <= $lim}]
    if {!$ok} { incr fail }
    lappend rows [format "istatic %s: %s nA at %s = %s V; limit %.2f nA (leakage %.2f nA + %s): %s" $p \
        [join [lmap i $cur {format %.2f [expr {$i*1e9}]}] /] $p [join [lmap v $pts {format %.3f $v}] /] \
        [expr {$lim*1e9}] [expr {$base*1e9}] $ex [expr {$ok ? "ok" : "FAIL"}]]
}
# resting level of each output that some word raises (DC, inputs and CLK at VDD)
set rest [sim::rest_levels $cell $pex $work $proc $temp $vdd $vref $ins $outs $table]

set out $build/sim/$cell.$corner.n$n.txt
set fh [open $out w]
puts $fh "cell $cell corner $corner process $proc temp $temp vdd $vdd n $n vref [format %.3f $vref]"
puts $fh [format "levels %s vin %.3f vol %.3f (build/levels/%s.tcl); clock %s" $group $vin $vol $corner \
    [expr {$domino ? "[format %.4g [expr {$T*1e9}]] ns" : "none"}]]
dict for {o vs} $swing {
    set vs [lsort -real $vs]
    set r [expr {[dict exists $rest $o] ? [format %.3f [dict get $rest $o]] : "--"}]
    puts $fh "swing $o high [format %.3f [lindex $vs 0]] .. [format %.3f [lindex $vs end]] V rest $r V [expr {$o in $rsout ? "reduced" : "full"}]"
}
dict for {k d} $delay { puts $fh [format "delay %s %s %.0f ps" {*}$k [expr {$d*1e12}]] }
foreach r $rows { puts $fh $r }
puts $fh [expr {$fail ? "result FAIL ($fail samples)" : "result PASS"}]
close $fh
if {$fail} {
    puts stderr "newswing: sim $cell $corner n=$n: $fail samples wrong (see $out)"
    exit 1
}
puts "sim $cell $corner n=$n: pass"
