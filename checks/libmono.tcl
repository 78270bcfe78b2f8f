# Every delay and transition table of a Liberty file grows with the load:
# along each row (one input slew), each value is at least the one at the
# smaller load.  (A table that falls with load is a measurement artefact;
# OpenSTA would interpolate it as if a heavier net were faster.)
#   usage: tclsh checks/libmono.tcl LIB ; exit 0 pass, 1 a table falls, 2 cannot run
source [file join [file dirname [info script]] simlib.tcl]
source [file join [file dirname [info script]] .. char lib libparse.tcl]
lassign $argv libfile
if {$libfile eq "" || ![file exists $libfile]} { sim::die "usage: tclsh checks/libmono.tcl LIB (no file '$libfile')" 2 }
if {[catch {lib::read $libfile} root]} { sim::die "libmono: cannot parse $libfile: $root" 2 }
set bad 0; set n 0
foreach cg [lib::groups $root cell] {
    set cell [lindex $cg 2 0]
    foreach p [lib::groups $cg pin] {
        foreach t [lib::groups $p timing] {
            foreach tn {cell_rise cell_fall rise_transition fall_transition} {
                foreach tg [lib::groups $t $tn] {
                    incr n
                    lassign [lib::table $tg] i1 i2 vals
                    set i 0
                    foreach row $vals {
                        for {set j 1} {$j < [llength $row]} {incr j} {
                            set a [lindex $row [expr {$j-1}]]; set b [lindex $row $j]
                            if {$b < $a} {
                                puts "libmono $cell [lindex $p 2 0] (related [lib::attr $t related_pin], [lib::attr $t timing_type combinational]) $tn: at slew [lindex $i1 $i] $b ns at load [lindex $i2 $j] < $a ns at load [lindex $i2 [expr {$j-1}]]"
                                incr bad
                            }
                        }
                        incr i
                    }
                }
            }
        }
    }
}
puts "libmono: $n tables in [file tail $libfile]: [expr {$bad ? "$bad values fall with load" : "every one grows with load"}]"
exit [expr {$bad ? 1 : 0}]
