# The highest clock frequency at which the extracted block still gives every
# product of the sweep (b = 15, a = 0..15) at full swing: bisection on the
# period (the bench of blocks/braun/bench.tcl, 50 % duty) to 4 % with the
# quick program (a = 9, the longest carry ripple, 15, 2), starting from
# OpenSTA's minimum period when the sta step has run; then the whole sweep at
# the period found (4 % longer each time until it passes).
#   tclsh blocks/braun/fmax.tcl STYLE CORNER OUT.txt
source [file join [file dirname [file normalize [info script]]] bench.tcl]
lassign $argv style corner outf
if {$outf eq ""} { sim::die "usage: tclsh blocks/braun/fmax.tcl STYLE CORNER OUT.txt" 2 }
if {$style ni [braun::styles]} { sim::die "unknown style '$style'" 2 }
sim::corner $corner
set dir [bench::blockdir $style]
set p0 50.0
if {[file exists $dir/sta.$corner.txt] && [regexp {min_period_ns (\S+)} [braun::slurp $dir/sta.$corner.txt] -> p]} { set p0 $p }
set tried {}
proc try {p {prog quick}} {
    global style corner dir tried
    set p [format %.3f $p]
    set job [bench::deck $style ext $corner $p $prog $dir/fmax/$corner.$prog.$p]
    bench::run [list $job] 1
    set r [bench::results $job]
    set ok [expr {[dict get $r bad] == 0}]
    lappend tried $prog:$p $ok
    puts [format "braun fmax: %s %s %s period %s ns (%.1f MHz): %s" $style $corner $prog $p [expr {1000.0/$p}] \
        [expr {$ok ? "every product right" : "[dict get $r bad] bits wrong"}]]
    return $ok
}
# bracket: hi passes, lo fails
if {[try $p0]} {
    set hi $p0; set lo [expr {$p0 / 1.25}]
    while {[try $lo]} { set hi $lo; set lo [expr {$lo / 1.25}]; if {$lo < 1} break }
} else {
    set lo $p0; set hi [expr {$p0 * 1.25}]
    while {![try $hi]} { set lo $hi; set hi [expr {$hi * 1.25}]; if {$hi > 1000} { sim::die "$style fails the sweep at every period up to 1 us" 1 } }
}
while {$hi / $lo > 1.04} {
    set mid [expr {sqrt($hi * $lo)}]
    if {[try $mid]} { set hi $mid } else { set lo $mid }
}
while {![try $hi sweep]} { set lo $hi; set hi [expr {$hi * 1.04}] }
set fh [open $outf w]
puts $fh [format "fmax_mhz %.1f\nperiod_ns %.3f\nfailing_period_ns %.3f\ntried %s" [expr {1000.0/$hi}] $hi $lo $tried]
close $fh
puts [format "braun fmax: %s %s: %.1f MHz (period %.2f ns passes, %.2f ns fails)" $style $corner [expr {1000.0/$hi}] $hi $lo]
