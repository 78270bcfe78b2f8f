# Signal levels of the reduced-swing interface at one corner, measured on the
# Magic extractions with parasitics (build/ext/<cell>.pex.spice).
#
#   tclsh checks/levels.tcl trip CELL CORNER [VREF]
#       Switching points of CELL's reduced-swing inputs: every data input of
#       a cell with a V_REF pin (V_REF generators excepted).  For each input
#       word w that changes an output, the inputs that are 1 in w move
#       together; the others stay at 0.
#       - cells without CLK: DC sweep (5 mV steps) from 0 to VDD and back;
#         the switching point is the input level where the output crosses
#         the middle of its swing;
#       - domino cells: a DC point means nothing there (the keeper and the
#         pull-down are both in subthreshold at the DC trip, and an
#         evaluation must finish within the phase), so the point is dynamic:
#         cycles of the stated clock (sim::period: precharge with the inputs
#         at 0, then evaluation with them stepped to a level v at the start
#         of the phase, 50 ps edges), v = 0.50 .. 1.30 V in 25 mV steps and
#         VDD; the switching point is the lowest v at which every output that
#         w raises ends the evaluation above half its level with v = VDD,
#         scanning down from 1.30 V (found in two runs: every 0.1 V, then
#         the 25 mV steps below the lowest 0.1 V step that works).
#       Writes build/levels/<corner>/<cell>.txt:
#         trip <word> <output> rise|fall <V>      (one line per sweep)
#         vih <V> / vil <V>                       (highest rise / lowest fall)
#         rest <output> <V>                       (DC resting level, reduced-swing outputs)
#         outputs full                            (no reduced-swing output: a receiver)
#   tclsh checks/levels.tcl merge CORNER FILE...
#       The library's levels at CORNER from the cells' trip files:
#         vih  = highest switching point of any reduced-swing input,
#         vil  = lowest,
#         vin  = vih + margin (0.10 V): the level every reduced-swing output
#                must reach and the level every reduced-swing input is
#                checked at (checks/sim.tcl), i.e. each output drives each
#                input of the library with at least 0.10 V above its
#                switching point;
#         vol  = min(10 % of VDD, vil - margin): the highest allowed low;
#         vrest = the lowest resting level of a reduced-swing output (DC,
#                inputs and CLK at VDD): the lowest level such an output
#                sits at while held (the receivers' static current is
#                checked from there to VDD).
#       Each of these per family (sim::family: ssd, rjb): a family's vih
#       and vil over its own cells and the receivers (cells whose outputs
#       are full swing: any family drives them), its vrest over its own
#       outputs; and for the receivers ("rcv") the lowest vin, vol and vrest
#       of any family.  The unsuffixed values are over the whole library.
#       Writes build/levels/<corner>.tcl (read by sim::levels,
#       sim::group_levels).
# V_REF = VDD (n = 0).  Exit 1 when a sweep gives no switching point (the
# input cannot switch the cell at this corner), 2 when it cannot run.
source [file join [file dirname [info script]] simlib.tcl]

set MARGIN 0.10
set build [file normalize $::env(NW_BUILD)]
lassign $argv mode
switch -- $mode {
    trip  { lassign $argv - cell corner vref }
    merge { set corner [lindex $argv 1]; set files [lrange $argv 2 end] }
    default { sim::die "usage: tclsh checks/levels.tcl trip CELL CORNER | merge CORNER FILE..." 2 }
}
if {$corner eq ""} { sim::die "usage: tclsh checks/levels.tcl trip CELL CORNER | merge CORNER FILE..." 2 }
lassign [sim::corner $corner] proc temp vdd

if {$mode eq "merge"} {
    # per cell: family, receiver (outputs full), vih, vil, resting levels
    set cells {}
    foreach f $files {
        if {![file exists $f]} { sim::die "levels: missing $f" 2 }
        set fh [open $f]; set txt [read $fh]; close $fh
        set c [file rootname [file tail $f]]
        set hi ""; set lo ""
        regexp -line {^vih (\S+)} $txt -> hi
        regexp -line {^vil (\S+)} $txt -> lo
        set rs [lmap {- o v} [regexp -all -inline -line {^rest (\S+) (\S+)} $txt] {list $o $v}]
        lappend cells [dict create cell $c fam [sim::family $c] rcv [regexp -line {^outputs full$} $txt] vih $hi vil $lo rest $rs]
    }
    # the levels over a set of cells: switching points over `trips`, the
    # resting level over `rests` (lists of cell dicts)
    proc group {trips rests} {
        global MARGIN vdd
        set vih ""; set vil ""; set who ""; set whol ""; set vrest ""; set whor ""
        foreach x $trips {
            set hi [dict get $x vih]; set lo [dict get $x vil]
            if {$hi ne "" && ($vih eq "" || $hi > $vih)} { set vih $hi; set who [dict get $x cell] }
            if {$lo ne "" && ($vil eq "" || $lo < $vil)} { set vil $lo; set whol [dict get $x cell] }
        }
        foreach x $rests {
            foreach r [dict get $x rest] { lassign $r o v; if {$vrest eq "" || $v < $vrest} { set vrest $v; set whor "[dict get $x cell] $o" } }
        }
        if {$vih eq ""} { return {} }
        return [dict create vih $vih vih_cell $who vil $vil vil_cell $whol \
            vin [format %.3f [expr {$vih + $MARGIN}]] vol [format %.3f [expr {min(0.1*$vdd, $vil - $MARGIN)}]] \
            vrest [expr {$vrest eq "" ? $vdd : $vrest}] vrest_cell $whor]
    }
    set G [dict create "" [group $cells $cells]]
    set rcvs {}
    foreach x $cells { if {[dict get $x rcv]} { lappend rcvs $x } }
    foreach g $sim::families {
        set own {}
        foreach x $cells { if {[dict get $x fam] eq $g && ![dict get $x rcv]} { lappend own $x } }
        dict set G $g [group [concat $own $rcvs] $own]
    }
    dict for {g d} $G { if {$d eq ""} { sim::die "levels $corner: no switching point for [expr {$g eq "" ? "the library" : "family $g"}] in [llength $files] files" 2 } }
    # receivers: driven by any family, so the lowest of every family's
    set r [dict create]
    foreach k {vih vil vin vol vrest} {
        dict set r $k [lindex [lsort -real [lmap g $sim::families {dict get $G $g $k}]] 0]
    }
    dict set G rcv $r
    set out $build/levels/$corner.tcl
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]
    puts $fh "# reduced-swing levels at $corner (checks/levels.tcl merge; [llength $files] cells)"
    puts $fh [list set vdd $vdd]
    puts $fh [list set margin $MARGIN]
    dict for {g d} $G {
        dict for {k v} $d { puts $fh [list set $k[expr {$g eq "" ? "" : "_$g"}] $v] }
    }
    close $fh
    file rename -force $out.tmp $out
    set msg {}
    foreach g $sim::families {
        set d [dict get $G $g]
        lappend msg "$g switching points [dict get $d vil] ([dict get $d vil_cell]) .. [dict get $d vih] ([dict get $d vih_cell]) V, outputs high >= [dict get $d vin] V, low <= [dict get $d vol] V"
    }
    puts "levels $corner: [join $msg {; }]"
    exit 0
}

# ---------------------------------------------------------------- trip
set pex $build/ext/$cell.pex.spice
set sch $build/sch/$cell.spice
set vmod $::env(NW_ROOT)/verilog/$cell.v
foreach f [list $pex $sch $vmod] { if {![file exists $f]} { sim::die "levels $cell: missing $f" 2 } }
set ins {}; set outs {}; set hasref 0
foreach {dir name} [sim::verilog_ports $vmod] {
    if {$name eq "V_REF"} { set hasref 1; continue }
    if {$dir eq "input"} { lappend ins $name } else { lappend outs $name }
}
if {!$hasref} { sim::die "levels $cell: no V_REF pin, so no reduced-swing inputs" 2 }
# V_REF: VDD (n = 0), or a level given for a study (the n = 1 table of
# reports/n_sweep.md): then the results go to <cell>.vref<V>.txt
set sfx ""
if {$vref eq ""} { set vref $vdd } else { set sfx [format .vref%.3f $vref] }
set work $build/levels/$corner/$cell$sfx
file delete -force $work; file mkdir $work
set table [sim::truth_table $cell $vmod $ins $outs $work]
set domino [expr {"CLK" in $ins}]
set data [expr {$domino ? [lsearch -all -inline -not -exact $ins CLK] : $ins}]
set nd [llength $data]

# output word of the model for data word w (bits in data order), CLK high
proc outword {w} {
    global ins data table
    set word ""
    foreach i $ins {
        if {$i eq "CLK"} { append word 1 } else {
            append word [string index $w [lsearch -exact $data $i]]
        }
    }
    dict get $table $word
}
set sweeps {}
for {set v 1} {$v < (1 << $nd)} {incr v} {
    set w [format %0${nd}b $v]
    set w0 [string repeat 0 $nd]
    set o1 [outword $w]; set o0 [outword $w0]
    set ch {}
    foreach o $outs a [split $o0 ""] b [split $o1 ""] { if {$a ne $b} { lappend ch $o } }
    if {[llength $ch]} { lappend sweeps $w $ch }
}

set head "* $cell switching points at $corner\n.include [sim::models $proc]\n.include $pex\n.temp $temp\n"
append head "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\nVvref V_REF 0 $vref\n"
append head "[sim::instance $pex $cell]\n"
foreach o $outs { append head "Cl$o $o 0 5f\n" }
# the levels a domino input is tried at (25 mV steps, then VDD): first every
# 0.1 V (COARSE), then the three 25 mV steps below the lowest coarse level
# that works (the same answer as every 25 mV step, at a third of the cycles)
set GRID {}
for {set m 500} {$m <= 1300} {incr m 25} { lappend GRID [format %.3f [expr {$m/1000.}]] }
set COARSE {}
for {set m 500} {$m <= 1300} {incr m 100} { lappend COARSE [format %.3f [expr {$m/1000.}]] }
if {!$domino} {
    set f $work/trip.sp
    set fh [open $f w]
    puts -nonewline $fh $head
    puts $fh "Vs s 0 0"
    foreach i $data { puts $fh "Vg$i g$i 0 0\nB$i $i 0 V = v(s)*v(g$i)" }
    puts $fh ".control\nset wr_singlescale\nset wr_vecnames"
    set k 0
    foreach {w ch} $sweeps {
        foreach i $data b [split $w ""] { puts $fh "alter vg$i dc=$b" }
        set vecs [join [lmap o $outs {string cat "v($o)"}] " "]
        puts $fh "dc vs 0 $vdd 0.005\nwrdata $work/up$k.txt $vecs"
        puts $fh "dc vs $vdd 0 -0.005\nwrdata $work/dn$k.txt $vecs"
        incr k
    }
    puts $fh ".endc\n.end"
    close $fh
    sim::ngspice $f
}
# One deck of domino cycles, one per {word level}: CLK low first half, the
# word's inputs stepped to the level at the CLK rise and back to 0 at its
# fall.  Sets got(word,output,level,e|p): the output 20 ps before the end of
# the evaluation (e) and of the precharge (p).
proc dom_run {name cycles} {
    global head ins data vdd corner work cell got sweeps
    set T [sim::period $corner]; set H [expr {$T/2.0}]; set edge 50e-12
    foreach i $ins { set pts($i) [list [list 0 0]] }
    set k 0; set meas {}
    foreach c $cycles {
        lassign $c w v
        set ts [expr {($k+1)*$T}]
        lappend pts(CLK) [list [expr {$ts+$H}] $vdd] [list [expr {$ts+$T}] 0]
        foreach i $data b [split $w ""] {
            if {$b} { lappend pts($i) [list [expr {$ts+$H}] $v] [list [expr {$ts+$T}] 0] }
        }
        foreach o [dict get $sweeps $w] {
            lappend meas [list $w $v $o [expr {$ts+$T-20e-12}] e]
            lappend meas [list $w $v $o [expr {$ts+$H-20e-12}] p]
        }
        incr k
    }
    set f $work/$name.sp
    set fh [open $f w]
    puts -nonewline $fh $head
    foreach i $ins { puts $fh [sim::pwl $i $i $pts($i) $edge] }
    puts $fh ".tran 20p [format %.12g [expr {($k+1)*$T}]] 0 $sim::TMAX\n.control\nrun"
    set j 0
    foreach m $meas { puts $fh "meas tran m$j FIND v([lindex $m 2]) AT=[format %.12g [lindex $m 3]]"; incr j }
    puts $fh ".endc\n.end"
    close $fh
    set log [sim::ngspice $f]
    set j 0
    foreach m $meas {
        lassign $m w v o - ph
        if {![regexp -nocase "\\ym$j\\s*=\\s*(\\S+)" $log -> x]} { sim::die "levels $cell: no sample m$j in $f.log" }
        set got($w,$o,$v,$ph) $x
        incr j
    }
}
# the lowest level, scanning down from 1.3 V through `levels` (those tried
# for word w), at which output o still switches as it does at VDD; "" if
# none
proc lowest {w o levels} {
    global got vdd outs
    set rise [expr {[string index [outword $w] [lsearch -exact $outs $o]] == 1}]
    set full $got($w,$o,$vdd,e)
    set lo ""
    foreach v [lsort -real -decreasing $levels] {
        set x $got($w,$o,$v,e)
        set ok [expr {$rise ? $x >= 0.5*$full : $x <= 0.5*$got($w,$o,$v,p)}]
        if {$ok} { set lo $v } else break
    }
    return $lo
}
if {$domino} {
    set cyc {}
    foreach {w ch} $sweeps { foreach v [concat $COARSE [list $vdd]] { lappend cyc [list $w $v] } }
    dom_run trip $cyc
    set cyc {}
    foreach {w ch} $sweeps {
        set tried($w) $COARSE
        set fine {}
        foreach o $ch {
            set lo [lowest $w $o $COARSE]
            if {$lo eq ""} continue
            foreach v $GRID { if {$v < $lo && $v > $lo - 0.1 + 1e-6 && $v ni $fine} { lappend fine $v } }
        }
        foreach v $fine { lappend cyc [list $w $v]; lappend tried($w) $v }
    }
    if {[llength $cyc]} { dom_run trip_fine $cyc }
}

# the input level where output column j crosses the middle of its swing,
# in sweep order (the file's row order)
proc crossing {file j} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set rows {}
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] < 0} continue
        lappend rows [list [lindex $w 0] [lindex $w [expr {$j+1}]]]
    }
    set v0 [lindex $rows 0 1]; set v1 [lindex $rows end 1]
    if {abs($v1 - $v0) < 0.2} { return "" }
    set mid [expr {($v0 + $v1)/2.0}]
    set prev ""
    foreach r $rows {
        lassign $r s v
        if {$prev ne "" && (($v0 < $v1 && $v >= $mid) || ($v0 > $v1 && $v <= $mid))} {
            lassign $prev ps pv
            return [expr {$ps + ($mid-$pv)*($s-$ps)/($v-$pv)}]
        }
        set prev $r
    }
    return ""
}
set lines {}; set vih ""; set vil ""; set fail 0
if {!$domino} {
    set k 0
    foreach {w ch} $sweeps {
        foreach o $ch {
            set j [lsearch -exact $outs $o]
            foreach d {up dn} dn {rise fall} {
                set x [crossing $work/$d$k.txt $j]
                if {$x eq ""} { lappend lines "trip $w $o $dn none"; incr fail; continue }
                lappend lines [format "trip %s %s %s %.3f" $w $o $dn $x]
                if {$d eq "up" && ($vih eq "" || $x > $vih)} { set vih $x }
                if {$d eq "dn" && ($vil eq "" || $x < $vil)} { set vil $x }
            }
        }
        incr k
    }
} else {
    foreach {w ch} $sweeps {
        foreach o $ch {
            # an output the word raises must end the evaluation above half
            # the level it reaches with the inputs at VDD; one it lowers (a
            # precharge node such as CON) below half its precharged level
            set rise [expr {[string index [outword $w] [lsearch -exact $outs $o]] == 1}]
            set full $got($w,$o,$vdd,e)
            set lo [lowest $w $o $tried($w)]
            set dn [expr {$rise ? "rise" : "fall"}]
            if {$lo eq "" || ($rise && $full < 0.2)} { lappend lines [format "trip %s %s %s none (%.3f V with inputs at VDD)" $w $o $dn $full]; incr fail; continue }
            lappend lines [format "trip %s %s %s %.3f (in %.1f ns; %.3f V with inputs at VDD)" $w $o $dn $lo [expr {[sim::period $corner]*5e8}] $full]
            if {$vih eq "" || $lo > $vih} { set vih $lo }
            if {$vil eq "" || $lo < $vil} { set vil $lo }
        }
    }
}
# resting level of each reduced-swing output (DC, inputs and CLK at VDD):
# the level such an output sits at while held
set rsout [sim::reduced_outputs $sch $cell $outs]
set rest {}
if {[llength $rsout]} {
    set rl [sim::rest_levels $cell $pex $work $proc $temp $vdd $vref $ins $outs $table]
    foreach o $rsout { if {[dict exists $rl $o]} { lappend rest [list $o [dict get $rl $o]] } }
}
set out $build/levels/$corner/$cell$sfx.txt
set fh [open $out.tmp w]
puts $fh "# $cell at $corner: data inputs [join $data { }] swept together where 1 in the word (VDD $vdd V, V_REF $vref V)"
foreach l $lines { puts $fh $l }
if {$vih ne ""} { puts $fh [format "vih %.3f" $vih] }
if {$vil ne ""} { puts $fh [format "vil %.3f" $vil] }
foreach r $rest { puts $fh [format "rest %s %.3f" {*}$r] }
# a receiver: no reduced-swing output (every family drives its inputs)
if {![llength $rsout]} { puts $fh "outputs full" }
close $fh
if {$fail} {
    file delete $out.tmp
    sim::die "levels $cell $corner: $fail sweeps never switched the output (see $work)" 1
}
file rename -force $out.tmp $out
puts [format "levels %s %s: switching points %.3f .. %.3f V" $cell $corner $vil $vih]
