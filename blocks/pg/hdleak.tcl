# Idle leakage of the static hd Braun (blocks/braun, style hd) on its
# extraction with parasitics: the DC current from every supply with the
# inputs held, for the power-gating report's comparison.
#
#   tclsh blocks/pg/hdleak.tcl CORNER OUT.txt
# Inputs held at a = b = 0 and at a = b = 15 (two states); writes
# "vector <a> <b> <nA>" lines and "mean <nA>".  Needs the hd block's
# extraction ($NW_BUILD/blocks/braun_hd/braun_hd.pex.spice).
set here [file dirname [file normalize [info script]]]
source [file join $here .. braun bench.tcl]
lassign $argv corner out
if {$out eq ""} { sim::die "usage: tclsh blocks/pg/hdleak.tcl CORNER OUT.txt" 2 }
lassign [sim::corner $corner] proc temp vdd
set work [file normalize [file rootname $out]].d
file delete -force $work; file mkdir $work
lassign [bench::netlist hd ext $work] incs top
set lines {}; set sum 0.0; set n 0
foreach v {0 15} {
    set f $work/op.$v.sp
    set fh [open $f w]
    puts $fh "* idle leakage of $top at $corner, a = b = $v"
    puts $fh ".include [sim::models $proc]"
    foreach i $incs { puts $fh ".include $i" }
    puts $fh ".temp $temp"
    # ngspice's default gmin (1e-12 S across every junction) would add
    # false leakage of its own: 1e-15 keeps the models' figure
    puts $fh ".option gmin=1e-15"
    set pins {}
    foreach x {a b} { for {set k 0} {$k < 4} {incr k} { lappend pins [expr {(($v >> $k) & 1) ? "hi" : "0"}] } }
    for {set k 0} {$k < 8} {incr k} { lappend pins p$k }
    puts $fh "Xdut [join $pins] vdd vdd vdd vdd vdd vdd 0 $top"
    puts $fh "Vdd vdd 0 $vdd\nVhi hi 0 $vdd"
    puts $fh ".control\nop\nprint i(Vdd)\n.endc\n.end"
    close $fh
    set fo [open $work/.spiceinit w]; puts $fo [string trim [braun::slurp $::env(NW_BUILD)/models/spiceinit]]; close $fo
    catch {exec $::env(NW_ROOT)/checks/ngspice.sh $f}
    set log [braun::slurp $f.log]
    if {![regexp -nocase {i\(vdd\)\s*=\s*(\S+)} $log -> i]} { sim::die "hdleak: no current in $f.log" }
    set na [expr {-$i * 1e9}]
    lappend lines [format "vector %d %d %.3f" $v $v $na]
    set sum [expr {$sum + $na}]; incr n
}
lappend lines [format "mean %.3f" [expr {$sum / $n}]]
set fh [open $out w]; puts $fh [join $lines \n]; close $fh
puts "hdleak $corner: [join $lines {; }]"
