# Generate one version of the 4x4 Braun multiplier from the one description
# of the array (blocks/braun/array.tcl):
#
#   tclsh blocks/braun/gen.tcl STYLE OUTDIR
#     STYLE: dom | rjb | ssd | ssdv | hd
#   writes OUTDIR/braun_<STYLE>.v      structural Verilog (the golden netlist)
#          OUTDIR/braun_<STYLE>.sp     the same as a SPICE subcircuit (for the
#                                      schematic-level bench; not the LVS reference)
#          OUTDIR/plan.tcl             the clock plan and V_REF groups (a Tcl dict)
#          OUTDIR/plan.md              the same in words and numbers
#
# Domino versions (dom, rjb, ssd, ssdv):
#   - a partial-product AND per pp<i><j>; an adder is a carry half (its
#     precharge node CON is the complement of the carry) and a sum half that
#     takes CON; a half adder is the same pair with CI tied low (one
#     sky130_fd_sc_hd__conb_1 for the block: the library has no tie cell);
#   - product bits leave through ssd_rcv_1 where the cell's output is reduced
#     swing (rjb, ssd, ssdv); dom outputs are full swing and drive the pins;
#   - clocks: tap 0 is the CLK pin; tap k is the CLKD of the k-th ssd_clkdly_1
#     of one chain (tap k-1 -> tap k).  Each domino stage gets the earliest
#     tap that meets, at every corner of the Liberty files read:
#       (1) precharge order: a later tap than every domino stage feeding it,
#           so its inputs fall (precharge) before its own clock falls -- the
#           sum half must not see CON rise while A, B or CI are still high;
#       (2) a sum half's CON (non-monotone: it falls when the carry is 1) must
#           have fallen by the Liberty's non_seq_setup_rising of CON before the
#           sum half's clock rises, the requirement (time since CLK rose)
#           enlarged by MARGIN_REL and MARGIN;
#     rising data may arrive after a stage's clock (monotone inputs: the
#     Liberty's combinational arcs time them);
#   - V_REF (cells with a V_REF pin: ssd_, ssdv_, rjb_ and ssd_rcv_1): the
#     block's own ssd_vref_n0 generators, each serving at most VREF_MAX clamp
#     gates (devices whose gate is V_REF, counted from each cell's
#     schematic), cells taken in array order.
# hd: the same array from sky130_fd_sc_hd__and2_1, __ha_1 (z = 0) and __fa_1;
#   no clock.
#
# Environment: NW_ROOT (repository), NW_BUILD (build tree: sch/), BRAUN_LIBS
# (Liberty files for the clock plan; default lib/newswing__{tt_025C_1v80,
# ss_100C_1v80}.lib).
set here [file dirname [file normalize [info script]]]
source $here/array.tcl
source $here/style.tcl
set ROOT [file normalize [expr {[info exists ::env(NW_ROOT)] ? $::env(NW_ROOT) : "$here/../.."}]]
source $ROOT/char/lib/libparse.tcl

proc die {msg {code 2}} { puts stderr "braun gen: $msg"; exit $code }
lassign $argv style outdir
if {$outdir eq ""} { die "usage: tclsh blocks/braun/gen.tcl STYLE OUTDIR (STYLE: [join [braun::styles] {, }])" }
if {$style ni [braun::styles]} { die "unknown style '$style' (styles: [join [braun::styles] {, }])" }

# margin on every setup requirement of the clock plan: a fixed part, and a
# part that grows with the time since CLK rose -- the delay chain and the
# logic it clocks are different circuits whose delay ratio moves with the
# corner and the wiring, so the error accumulates along the array.  With
# 5 % the extracted ssd block evaluated p5 and p6 wrongly at a = 9 (the
# longest carry ripple) at tt, and OpenSTA on the routed parasitics found
# CON setups violated; with 10 % both pass (blocks/braun/README.md).
set MARGIN     0.10  ;# ns
set MARGIN_REL 0.10  ;# of the requirement
set SLEW_IN 0.060  ;# ns: 100 ps 0-100 % ramps from the bench sources, 20-80 %
# estimated wire capacitance: per sink of the net (OpenRCX on the routed
# ssd block at 74 % utilization: median 1.8 fF with one sink, 5.8 fF with
# two, 11.3 fF with three)
set WIRE      0.0
set WIRE_SINK 0.0030  ;# pF
set C_OUT   0.005  ;# pF on each product pin (the bench's load)

set S [braun::style $style]
set top braun_$style
# clamp gates one generator serves (its schematic's stated load)
set VREF_MAX [expr {[dict get $S vref] ne "" ? [braun::vref_limit [dict get $S vref]] : 0}]
set domino [dict get $S domino]

# ---------------------------------------------------------------- netlist
# instances: list of dicts {name cell conns {pin net ...} role stage}
set insts {}
set outsrc [dict create]   ;# node output -> product port driven directly
foreach {o src} [braun::outputs] { dict set outsrc $src $o }
proc port {o} { return "p\[[string range $o 1 end]\]" }
proc bit {x} {
    # a<i> / b<j> -> a[i]; "0" -> the tie net
    if {$x eq "0"} { return tie_lo }
    if {[regexp {^([ab])(\d)$} $x -> v i]} { return "$v\[$i\]" }
    return [net_of $x]
}
# net carrying a node output (x, s, c of a node); CON of an adder is con_<name>
proc net_of {src} {
    global outsrc S
    lassign [split $src .] n o
    if {[dict exists $outsrc $src] && ![dict get $S rcv_needed]} { return [port [dict get $outsrc $src]] }
    return [dict get {x n_ s s_ c c_} $o]$n
}
set need_tie 0
foreach n [braun::nodes] {
    set name [dict get $n name]
    set ins [lmap x [dict get $n ins] {bit $x}]
    if {"tie_lo" in $ins} { set need_tie 1 }
    if {[dict get $n kind] eq "and"} {
        lassign $ins a b
        lappend insts [dict create name u_$name cell [dict get $S and] role logic node $name kind and \
            conns [list A $a B $b X [net_of $name.x]]]
        continue
    }
    lassign $ins x y z
    if {!$domino} {
        if {$z eq "tie_lo"} {
            set need_tie 0
            lappend insts [dict create name u_$name cell [dict get $S ha] role logic node $name kind ha \
                conns [list A $x B $y COUT [net_of $name.c] SUM [net_of $name.s]]]
        } else {
            lappend insts [dict create name u_$name cell [dict get $S fa] role logic node $name kind fa \
                conns [list A $x B $y CIN $z COUT [net_of $name.c] SUM [net_of $name.s]]]
        }
        continue
    }
    lappend insts [dict create name u_${name}_c cell [dict get $S carry] role logic node $name kind carry \
        conns [list A $x B $y CI $z CO [net_of $name.c] CON con_$name]]
    lappend insts [dict create name u_${name}_s cell [dict get $S sum] role logic node $name kind sum \
        conns [list A $x B $y CI $z CON con_$name S [net_of $name.s]]]
}
if {$need_tie} {
    lappend insts [dict create name u_tie cell sky130_fd_sc_hd__conb_1 role tie kind tie conns {LO tie_lo}]
}
if {[dict get $S rcv_needed]} {
    foreach {o src} [braun::outputs] {
        lassign [split $src .] n pin
        lappend insts [dict create name u_rcv_$o cell [dict get $S rcv] role rcv kind rcv \
            conns [list A [net_of $src] X [port $o]]]
    }
}

# ---------------------------------------------------------------- pins, loads
set libs [expr {[info exists ::env(BRAUN_LIBS)] ? $::env(BRAUN_LIBS) : \
    [list $ROOT/lib/newswing__tt_025C_1v80.lib $ROOT/lib/newswing__ss_100C_1v80.lib]}]
set LIB {}
if {$domino} {
    foreach f $libs {
        if {![file exists $f]} { die "no Liberty file $f" }
        set root [lib::read $f]
        set cells [dict create]
        foreach c [lib::groups $root cell] { dict set cells [lindex $c 2 0] $c }
        dict set LIB [file rootname [file tail $f]] $cells
    }
}
proc cellgrp {lib cell} {
    global LIB
    if {![dict exists $LIB $lib $cell]} { die "cell $cell is not in $lib" }
    return [dict get $LIB $lib $cell]
}
proc pincap {lib cell pin} {
    set p [lib::group [cellgrp $lib $cell] pin $pin]
    if {$p eq ""} { die "$cell has no pin $pin in $lib" }
    return [lib::attr $p capacitance 0]
}
# the table NAME of the arc to OUT from REL of timing_type TYPE
proc arc {lib cell out rel type name} {
    set p [lib::group [cellgrp $lib $cell] pin $out]
    foreach t [lib::groups $p timing] {
        if {[lib::attr $t related_pin] eq $rel && [lib::attr $t timing_type combinational] eq $type} {
            set g [lib::groups $t $name]
            if {[llength $g]} { return [lib::table [lindex $g 0]] }
        }
    }
    die "no $type $name arc $rel -> $out of $cell in $lib"
}
proc look {lib cell out rel type name slew load} {
    return [lib::bilinear [arc $lib $cell $out $rel $type $name] $slew $load]
}
# non_seq_setup_rising fall_constraint of PIN against CLK (index_1 = the
# constrained pin's transition, index_2 = the clock's; see the characterizer)
proc setup {lib cell pin dslew cslew} {
    set p [lib::group [cellgrp $lib $cell] pin $pin]
    foreach t [lib::groups $p timing] {
        if {[lib::attr $t timing_type] eq "non_seq_setup_rising"} {
            return [lib::bilinear [lib::table [lindex [lib::groups $t fall_constraint] 0]] $dslew $cslew]
        }
    }
    die "no non_seq_setup_rising on $cell/$pin in $lib"
}

# sinks of every net: {inst pin ...}
proc sinks {} {
    global insts S
    set sk [dict create]
    foreach i $insts {
        foreach {pin net} [dict get $i conns] {
            if {[braun::is_input [dict get $i cell] $pin]} { dict lappend sk $net [dict get $i name] $pin }
        }
    }
    return $sk
}

# ---------------------------------------------------------------- clock plan
set plan [dict create style $style top $top taps 0 stage {} vref {}]
if {$domino} {
    set idx [dict create]; set k 0
    foreach i $insts { dict set idx [dict get $i name] $k; incr k }
    set driver [dict create]
    foreach i $insts {
        foreach {pin net} [dict get $i conns] {
            if {![braun::is_input [dict get $i cell] $pin]} { dict set driver $net [list [dict get $i name] $pin] }
        }
    }
    set dly [dict get $S clkdly]
    # tap assignment: iterate until the taps' loads (which follow from the
    # assignment) give the same assignment
    set tapof [dict create]
    set prev ""
    for {set iter 0} {$iter < 8} {incr iter} {
        set sk [sinks]
        set ntaps [expr {[dict size $tapof] ? [tcl::mathfunc::max {*}[dict values $tapof]] : 0}]
        foreach lib [dict keys $LIB] {
            # tap times: tap 0 ideal, tap k = clkdly k of the chain
            set T($lib,0) 0.0; set TS($lib,0) $SLEW_IN
            for {set t 1} {$t <= 60} {incr t} {
                # load on tap t: the CLK pins on it + the next clkdly + wire
                set load [expr {$WIRE + [pincap $lib $dly CLK] + $WIRE_SINK}]
                foreach {in tp} [dict filter $tapof value $t] {
                    set c [dict get [lindex $insts [dict get $idx $in]] cell]
                    set load [expr {$load + [pincap $lib $c CLK] + $WIRE_SINK}]
                }
                set T($lib,$t) [expr {$T($lib,[expr {$t-1}]) + [look $lib $dly CLKD CLK combinational cell_rise $TS($lib,[expr {$t-1}]) $load]}]
                set TS($lib,$t) [look $lib $dly CLKD CLK combinational rise_transition $TS($lib,[expr {$t-1}]) $load]
                set TF($lib,$t) [expr {([info exists TF($lib,[expr {$t-1}])] ? $TF($lib,[expr {$t-1}]) : 0.0) + \
                    [look $lib $dly CLKD CLK combinational cell_fall $SLEW_IN $load]}]
            }
        }
        # stage by stage in array order (topological)
        set newtap [dict create]
        array unset ARR; array unset SL
        foreach i $insts {
            set nm [dict get $i name]; set c [dict get $i cell]; set kind [dict get $i kind]
            if {$kind ni {and carry sum rcv}} continue
            set ins {}; set outs {}
            foreach {pin net} [dict get $i conns] {
                if {[braun::is_input $c $pin]} { lappend ins $pin $net } else { lappend outs $pin $net }
            }
            # (1) precharge order
            set kmin 0
            foreach {pin net} $ins {
                if {[dict exists $driver $net]} {
                    set d [lindex [dict get $driver $net] 0]
                    if {[dict exists $newtap $d]} { set kmin [expr {max($kmin, [dict get $newtap $d] + 1)}] }
                }
            }
            if {$kind eq "rcv"} { set kmin 0 }
            # (2) CON settled before a sum half's clock
            if {$kind eq "sum"} {
                set con [dict get [dict get $i conns] CON]
                while 1 {
                    set ok 1
                    foreach lib [dict keys $LIB] {
                        set req [expr {($ARR($lib,$con) + [setup $lib $c CON $SL($lib,$con) $TS($lib,$kmin)]) * (1 + $MARGIN_REL) + $MARGIN}]
                        if {$T($lib,$kmin) < $req} { set ok 0 }
                    }
                    if {$ok} break
                    incr kmin
                    if {$kmin > 60} { die "no tap late enough for $nm" }
                }
            }
            if {$kind ne "rcv"} { dict set newtap $nm $kmin }
            # arrivals of this stage's outputs (rise; CON: fall), per corner
            foreach lib [dict keys $LIB] {
                foreach {opin onet} $outs {
                    set load [expr {$WIRE + ([string match p* $onet] ? $C_OUT : 0)}]
                    if {[dict exists $sk $onet]} {
                        foreach {si sp} [dict get $sk $onet] {
                            set load [expr {$load + [pincap $lib [dict get [lindex $insts [dict get $idx $si]] cell] $sp] + $WIRE_SINK}]
                        }
                    }
                    set fall [expr {$opin eq "CON"}]
                    set dn [expr {$fall ? "cell_fall" : "cell_rise"}]
                    set tn [expr {$fall ? "fall_transition" : "rise_transition"}]
                    if {$kind eq "rcv"} {
                        set a -1e9; set s $SLEW_IN
                    } else {
                        set a [expr {$T($lib,$kmin) + [look $lib $c $opin CLK rising_edge $dn $TS($lib,$kmin) $load]}]
                        set s [look $lib $c $opin CLK rising_edge $tn $TS($lib,$kmin) $load]
                    }
                    foreach {ipin inet} $ins {
                        if {![info exists ARR($lib,$inet)]} continue
                        if {$ipin eq "CON"} continue
                        set type [expr {$kind eq "rcv" ? "combinational" : ($fall ? "combinational_fall" : "combinational_rise")}]
                        set a2 [expr {$ARR($lib,$inet) + [look $lib $c $opin $ipin $type $dn $SL($lib,$inet) $load]}]
                        if {$a2 > $a} { set a $a2; set s [look $lib $c $opin $ipin $type $tn $SL($lib,$inet) $load] }
                    }
                    set ARR($lib,$onet) $a; set SL($lib,$onet) $s
                }
            }
        }
        set tapof $newtap
        if {$tapof eq $prev} break
        set prev $tapof
    }
    if {$tapof ne $prev} { die "the clock plan does not settle" }
    set ntaps [tcl::mathfunc::max {*}[dict values $tapof]]
    dict set plan taps $ntaps
    dict set plan stage $tapof
    # evaluate time the outputs need, per corner
    set need {}
    foreach lib [dict keys $LIB] {
        set worst 0; set wo ""
        foreach {o src} [braun::outputs] {
            set a $ARR($lib,[port $o])
            if {$a > $worst} { set worst $a; set wo $o }
        }
        set taptimes {}
        for {set t 0} {$t <= $ntaps} {incr t} { lappend taptimes [format %.3f $T($lib,$t)] }
        set arrs {}
        foreach k [lsort [array names ARR $lib,*]] { lappend arrs [lindex [split $k ,] 1] [format %.3f $ARR($k)] }
        dict set plan corner $lib [dict create outputs_by [format %.3f $worst] last $wo taps $taptimes \
            last_fall [format %.3f $TF($lib,$ntaps)] arrival $arrs]
    }
    # wire the taps: tap 0 = CLK, tap t = clkd<t>
    set tapnet [list CLK]
    for {set t 1} {$t <= $ntaps} {incr t} {
        lappend tapnet clkd$t
        lappend insts [dict create name u_dly$t cell $dly role clk kind clkdly \
            conns [list CLK [lindex $tapnet [expr {$t-1}]] CLKD clkd$t]]
    }
    set new {}
    foreach i $insts {
        if {[dict exists $tapof [dict get $i name]]} {
            dict lappend i conns CLK [lindex $tapnet [dict get $tapof [dict get $i name]]]
        }
        lappend new $i
    }
    set insts $new
}

# ---------------------------------------------------------------- V_REF
set groups {}
set cur {}; set used 0
set new {}
set g 0
foreach i $insts {
    set n [braun::vref_gates [dict get $i cell]]
    if {$n > 0} {
        if {$used + $n > $VREF_MAX} { lappend groups [list vref$g $used $cur]; incr g; set cur {}; set used 0 }
        dict lappend i conns V_REF vref$g
        incr used $n; lappend cur [dict get $i name]
    }
    lappend new $i
}
if {$used} { lappend groups [list vref$g $used $cur] }
set insts $new
foreach gr $groups {
    lassign $gr net n members
    lappend insts [dict create name u_$net cell [dict get $S vref] role vref kind vref conns [list V_REF $net]]
    dict lappend plan vref $net [list gates $n cells [llength $members]]
}

# ---------------------------------------------------------------- writers
file mkdir $outdir
set ports [expr {$domino ? "CLK, a, b, p" : "a, b, p"}]
set v "// $top -- 4x4 Braun array multiplier, $style version.\n"
append v "// Generated by blocks/braun/gen.tcl from blocks/braun/array.tcl; do not edit.\n"
append v "module $top ($ports);\n"
if {$domino} { append v "  input CLK;\n" }
append v "  input \[3:0\] a;\n  input \[3:0\] b;\n  output \[7:0\] p;\n"
set wires {}
foreach i $insts { foreach {pin net} [dict get $i conns] { if {![regexp {^(CLK|[abp]\[)} $net]} { dict set wires $net 1 } } }
foreach w [lsort [dict keys $wires]] { append v "  wire $w;\n" }
foreach i $insts {
    set cs [lmap {pin net} [dict get $i conns] {format ".%s(%s)" $pin $net}]
    if {[dict get $i cell] eq "sky130_fd_sc_hd__conb_1"} { lappend cs ".HI()" }
    append v "  [dict get $i cell] [dict get $i name] ([join $cs {, }]);\n"
}
append v "endmodule\n"
set fh [open $outdir/$top.v w]; puts -nonewline $fh $v; close $fh

# SPICE subcircuit (schematic-level bench): supplies per instance role
set sp "* $top -- generated by blocks/braun/gen.tcl; instance supplies per role\n"
set pins [list]
if {$domino} { lappend pins CLK }
foreach x {a b} { for {set k 0} {$k < 4} {incr k} { lappend pins "$x\[$k\]" } }
for {set k 0} {$k < 8} {incr k} { lappend pins "p\[$k\]" }
set sup {VPWR_logic VPWR_rcv VPWR_clk VPWR_vref VPWR_tie VPWR VGND}
append sp ".subckt $top [join $pins] [join $sup]\n"
foreach i $insts {
    set c [dict get $i cell]
    set nets {}
    foreach p [braun::subckt_pins $c] {
        switch -- $p {
            VPWR { lappend nets VPWR_[dict get $i role] }
            VPB  { lappend nets VPWR }
            VGND - VNB { lappend nets VGND }
            HI { lappend nets [dict get $i name]_hi }
            default {
                set cn [dict get $i conns]
                if {![dict exists $cn $p]} { die "$c pin $p unconnected in [dict get $i name]" }
                lappend nets [dict get $cn $p]
            }
        }
    }
    append sp "X[dict get $i name] [join $nets] $c\n"
}
append sp ".ends $top\n"
set fh [open $outdir/$top.sp w]; puts -nonewline $fh $sp; close $fh

dict set plan cells [lmap i $insts {list [dict get $i name] [dict get $i cell] [dict get $i role]}]
set fh [open $outdir/plan.tcl w]; puts $fh $plan; close $fh

# plan in words
set m "Clock plan and V_REF groups of $top (blocks/braun/gen.tcl)\n\n"
if {$domino} {
    append m "Delayed clocks: [dict get $plan taps] ssd_clkdly_1 in one chain (margin on every setup: [expr {round($MARGIN_REL*100)}] % of the requirement + $MARGIN ns).\n\n"
    append m "| tap | stages |\n|---|---|\n"
    for {set t 0} {$t <= [dict get $plan taps]} {incr t} {
        append m "| $t | [join [lsort [dict keys [dict filter $tapof value $t]]] { }] |\n"
    }
    append m "\n| Liberty | tap rise times (ns) | last tap falls (ns) | outputs settled by (ns) |\n|---|---|---|---|\n"
    foreach {lib d} [dict get $plan corner] {
        append m "| $lib | [join [dict get $d taps] { }] | [dict get $d last_fall] | [dict get $d outputs_by] ([dict get $d last]) |\n"
    }
}
if {[llength $groups]} {
    append m "\n| V_REF net | clamp gates | cells |\n|---|---|---|\n"
    foreach gr $groups { lassign $gr net n mem; append m "| $net | $n | [llength $mem] |\n" }
}
set fh [open $outdir/plan.md w]; puts -nonewline $fh $m; close $fh
puts "braun gen: wrote $outdir/$top.v ([llength $insts] instances[expr {$domino ? ", [dict get $plan taps] delayed clocks" : ""}], [llength $groups] V_REF generators)"
