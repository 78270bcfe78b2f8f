# A domino chain at one corner on the extracted netlists, on the corner's
# stated clock (sim::period) and its family's levels (sim::group_levels):
#   S1: <f>_and2_1, A and B ideal full-swing sources (50 ps edges), CLK
#   S2: <f>_and2_1, A = B = X1 (X1 loaded by both gates), the same CLK
#   R : ssd_rcv_1, A = X2, X -> 5 fF
# for each reduced-swing family f (ssd, ssdv, rjb).  V_REF = VDD (n = 0).
# Vectors: AB through an order-2 de Bruijn sequence (every vector entered
# from every vector), changed 0.5 ns into the precharge (CLK low first).
# Pass: at the end of every evaluation (0.2 ns before CLK falls) X1, X2 >=
# vin when AB = 11, <= vol otherwise, and R >= 90 % VDD when AB = 11, <= 10 %
# otherwise; at the end of every precharge X1, X2 <= vol and R <= 10 % VDD.
# Reported: the levels, CLK -> R rise delay and CLK fall -> R fall delay
# (50 % VDD), as a fraction of the precharge phase.
#
# usage: tclsh checks/chain.tcl CORNER      writes build/chain/<corner>.txt
# exit 1 when a chain fails, 2 when it cannot run.
source [file join [file dirname [info script]] simlib.tcl]

lassign $argv corner
if {$corner eq ""} { sim::die "usage: tclsh checks/chain.tcl CORNER" 2 }
lassign [sim::corner $corner] proc temp vdd
set build [file normalize $::env(NW_BUILD)]
set T [sim::period $corner]; set H [expr {$T/2.0}]
set RCV ssd_rcv_1
set FAMS {ssd ssdv rjb}
foreach f $FAMS { set PEX($f) $build/ext/${f}_and2_1.pex.spice }
set PEX(rcv) $build/ext/$RCV.pex.spice
foreach k [array names PEX] { if {![file exists $PEX($k)]} { sim::die "chain: missing $PEX($k)" 2 } }

proc inst {pex cell name map} {
    set line [sim::instance $pex $cell]
    set nets {}
    foreach p [lrange $line 1 end-1] {
        if {![dict exists $map $p]} { sim::die "chain: no net for port $p of $cell" 2 }
        lappend nets [dict get $map $p]
    }
    return "X$name [join $nets] $cell"
}

set seq [sim::debruijn 4]; lappend seq [lindex $seq 0]
set seq [linsert $seq 0 0]
set work $build/chain/$corner
file delete -force $work; file mkdir $work
set rows {}; set fail 0; set summary {}
foreach f $FAMS {
    set cell ${f}_and2_1
    # the family's levels (X1, X2 drive inputs of their own family and the receiver)
    set lv [sim::group_levels $corner [sim::family $cell]]
    set vin [dict get $lv vin]; set vol [dict get $lv vol]
    set sp $work/$f.sp
    set fh [open $sp w]
    puts $fh "* chain $cell -> $cell -> $RCV at $corner, clock [expr {$T*1e9}] ns"
    puts $fh ".include [sim::models $proc]\n.include $PEX($f)\n.include $PEX(rcv)\n.temp $temp"
    puts $fh "Vvpwr VPWR 0 $vdd\nVvgnd VGND 0 0\nVvref V_REF 0 $vdd"
    set base {VGND VGND VNB VGND VPB VPWR VPWR VPWR V_REF V_REF CLK CLK}
    puts $fh [inst $PEX($f) $cell s1 [dict merge $base {A a B b X x1}]]
    puts $fh [inst $PEX($f) $cell s2 [dict merge $base {A x1 B x1 X x2}]]
    puts $fh [inst $PEX(rcv) $RCV r [dict merge $base {A x2 X xr}]]
    puts $fh "Clr xr 0 5f"
    set pa [list [list 0 0]]; set pb [list [list 0 0]]; set pc [list [list 0 0]]
    set k 0; set samples {}
    foreach v $seq {
        set ts [expr {($k+1)*$T}]
        lappend pa [list [expr {$ts+0.5e-9}] [expr {($v>>1)&1 ? $vdd : 0}]]
        lappend pb [list [expr {$ts+0.5e-9}] [expr {$v&1 ? $vdd : 0}]]
        lappend pc [list $ts 0] [list [expr {$ts+$H}] $vdd]
        lappend samples [list $k $v 0 [expr {$ts+$H-0.2e-9}]] [list $k $v 1 [expr {$ts+$T-0.2e-9}]]
        incr k
    }
    lappend pc [list [expr {($k+1)*$T}] 0]
    puts $fh [sim::pwl a a $pa 50e-12]\n[sim::pwl b b $pb 50e-12]\n[sim::pwl clk CLK $pc 50e-12]
    set tstop [expr {($k+1)*$T + $H}]
    puts $fh ".tran 20p [format %.12g $tstop] 0 $sim::TMAX\n.control\nrun"
    set j 0
    foreach s $samples {
        lassign $s k v ph t
        foreach n {x1 x2 xr} { puts $fh "meas tran m${j}_$n FIND v($n) AT=[format %.12g $t]" }
        set ts [expr {($k+1)*$T}]
        if {$ph == 1 && $v == 3} {
            puts $fh "meas tran dr$j TRIG v(CLK) VAL=[expr {$vdd/2}] RISE=1 TD=[format %.12g [expr {$ts+$H-0.2e-9}]] TARG v(xr) VAL=[expr {$vdd/2}] RISE=1 TD=[format %.12g [expr {$ts+$H}]]"
            puts $fh "meas tran df$j TRIG v(CLK) VAL=[expr {$vdd/2}] FALL=1 TD=[format %.12g [expr {$ts+$T-0.2e-9}]] TARG v(xr) VAL=[expr {$vdd/2}] FALL=1 TD=[format %.12g [expr {$ts+$T}]]"
        }
        incr j
    }
    puts $fh ".endc\n.end"
    close $fh
    set out [sim::ngspice $sp 1]
    set j 0; set nf 0; set dr 0; set df 0; set lo1 9; set lo2 9; set nd 0
    foreach s $samples {
        lassign $s k v ph t
        foreach n {x1 x2 xr} {
            if {![regexp -nocase "m${j}_$n\\s*=\\s*(\\S+)" $out -> x]} { sim::die "chain: no sample m${j}_$n in $sp.log" }
            set val($n) $x
        }
        set one [expr {$ph == 1 && $v == 3}]
        set ok 1
        foreach n {x1 x2} {
            if {$one} { if {$val($n) < $vin} { set ok 0 } } elseif {$val($n) > $vol} { set ok 0 }
        }
        if {$one} { if {$val(xr) < 0.9*$vdd} { set ok 0 }; set lo1 [expr {min($lo1,$val(x1))}]; set lo2 [expr {min($lo2,$val(x2))}] } \
        elseif {$val(xr) > 0.1*$vdd} { set ok 0 }
        if {$one} {
            foreach {nm var} {dr dr df df} {
                if {[regexp -nocase "$nm$j\\s*=\\s*(\\S+)" $out -> x] && [string is double -strict $x]} {
                    if {$x > [set $var]} { set $var $x }
                } else { set $var Inf }
            }
        }
        if {!$ok} { incr nf }
        lappend rows [format "%s cycle %2d AB=%d%d %s: X1 %.3f X2 %.3f R %.3f %s" $f $k [expr {($v>>1)&1}] [expr {$v&1}] \
            [expr {$ph ? "evaluate " : "precharge"}] $val(x1) $val(x2) $val(xr) [expr {$ok ? "ok" : "FAIL"}]]
        incr j
    }
    if {$nf} { incr fail }
    set fr [expr {$df eq "Inf" ? "--" : [format %.2f [expr {$df/$H}]]}]
    lappend summary [format "chain %s: %s, X1 high >= %.3f, X2 high >= %.3f V (vin %.3f, vol %.3f); CLK->R rise %s ps, CLK fall->R fall %s ps (%s of the precharge phase)" \
        $f [expr {$nf ? "FAIL ($nf samples)" : "pass"}] $lo1 $lo2 $vin $vol \
        [expr {$dr eq "Inf" ? "--" : [format %.0f [expr {$dr*1e12}]]}] [expr {$df eq "Inf" ? "--" : [format %.0f [expr {$df*1e12}]]}] $fr]
}
set fh [open $build/chain/$corner.txt w]
puts $fh "corner $corner clock [expr {$T*1e9}] ns (each family's vin and vol in its line)"
foreach s $summary { puts $fh $s }
foreach r $rows { puts $fh $r }
puts $fh [expr {$fail ? "result FAIL" : "result PASS"}]
close $fh
foreach s $summary { puts $s }
if {$fail} { puts stderr "newswing: chain at $corner failed (see $build/chain/$corner.txt)"; exit 1 }
