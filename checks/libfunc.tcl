# Every output function of a Liberty file against the cell's Verilog model,
# by truth table.  The function is parsed here (Liberty syntax as OpenSTA
# reads it: ! and ' invert, ^ xor, & * and juxtaposition and, | + or, in
# that order of precedence; 0 and 1) and evaluated for every input vector
# (a domino output's function is its evaluated value: with its clock pin
# low it must equal the function with every data input low, lib::outval);
# (lib::fexpr in char/lib/libparse.tcl) and the model's table comes from
# Icarus Verilog (sim::truth_table, V_REF
# tied high).  A function naming a pin that is not an input, an output
# without a function, or a model output missing from the Liberty cell
# fails too.
#   usage: tclsh checks/libfunc.tcl LIB      (NW_ROOT, NW_BUILD)
#   exit 0 every function matches, 1 a mismatch, 2 cannot run.
source [file join [file dirname [info script]] simlib.tcl]
source [file join [file dirname [info script]] .. char lib libparse.tcl]

lassign $argv libfile
if {$libfile eq "" || ![file exists $libfile]} { sim::die "usage: tclsh checks/libfunc.tcl LIB (no file '$libfile')" 2 }
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize $::env(NW_BUILD)]/libfunc
file mkdir $work
if {[catch {lib::read $libfile} lroot]} { sim::die "libfunc: cannot parse $libfile: $lroot" 2 }

# an output's function: "function", or "nw_function" (a plain buffer stated
# apart so that resizers do not remove it; see the Liberty header)
proc pfunc {p} { return [lib::pin_function $p] }
set bad 0; set ncell 0; set nout 0
foreach cg [lib::groups $lroot cell] {
    set cell [lindex $cg 2 0]
    set vf $root/verilog/$cell.v
    if {![file exists $vf]} { puts "libfunc $cell: no model $vf"; incr bad; continue }
    set vins {}; set vouts {}
    foreach {d n} [sim::verilog_ports $vf] {
        if {$n in {V_REF VPWRA}} continue
        if {$d eq "input"} { lappend vins $n } else { lappend vouts $n }
    }
    set louts {}
    foreach p [lib::groups $cg pin] {
        if {[lib::attr $p direction] eq "output" && [pfunc $p] ne ""} { lappend louts [lindex $p 2 0] }
    }
    if {![llength $vouts] && ![llength $louts]} continue
    incr ncell
    foreach o $vouts { if {$o ni $louts} { puts "libfunc $cell: model output $o has no function in the Liberty"; incr bad } }
    set cdir $work/$cell; file mkdir $cdir
    set tt [sim::truth_table $cell $vf $vins $vouts $cdir]
    foreach p [lib::groups $cg pin] {
        set o [lindex $p 2 0]
        if {[lib::attr $p direction] ne "output" || $o ni $vouts} continue
        set f [pfunc $p]
        set fs [expr {[string length $f] > 100 ? "[string range $f 0 96]..." : $f}]
        if {[catch {lib::fexpr $f} e]} { puts "libfunc $cell $o: cannot parse function \"$fs\": $e"; incr bad; continue }
        set stray [lmap u [lib::fpins $f] {expr {$u in $vins ? [continue] : $u}}]
        if {[llength $stray]} { puts "libfunc $cell $o: function \"$fs\" names [join $stray {, }], not an input of the model"; incr bad; continue }
        incr nout
        set oi [lsearch -exact $vouts $o]
        set miss 0
        set clk [lib::clockpin $cg]
        dict for {word outw} $tt {
            set k 0; set a [dict create]
            foreach i $vins { dict set a $i [string index $word $k]; incr k }
            set got [lib::outval $f $clk $a]
            set want [string index $outw $oi]
            if {$got ne $want} {
                if {!$miss} {
                    set asg [join [lmap {i b} $a {string cat $i = $b}] " "]
                    puts "libfunc $cell $o: function \"$fs\" gives $got, the model $want at $asg"
                }
                incr miss
            }
        }
        if {$miss} { puts "libfunc $cell $o: $miss of [dict size $tt] input vectors differ"; incr bad }
    }
}
puts "libfunc: $nout functions of $ncell cells in [file tail $libfile] against verilog/: [expr {$bad ? "$bad FAILED" : "all match"}]"
exit [expr {$bad ? 1 : 0}]
