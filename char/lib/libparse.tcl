# A small Liberty reader for the tests of char/lib (not for the characterizer):
#   lib::read FILE      -> tree: {group TYPE ARGS BODY}, BODY a list of
#                          {attr NAME VALUE} | {complex NAME ARGS} | {group ...}
#   lib::groups NODE TYPE         child groups of one type
#   lib::attr NODE NAME ?default? simple attribute (quotes stripped)
#   lib::complex NODE NAME        args of a complex attribute (first one)
#   lib::table NODE               {index_1 index_2 values} of a table group,
#                                 the template's indices where the table has none
#   lib::bilinear TABLE x y       bilinear interpolation (clamped to the grid)
#   lib::test_arc CELLGROUP       the arc the tests re-simulate: {pin timing
#                                 table-name} -- the rising_edge arc from CLK of
#                                 a domino cell, else the first combinational arc
#   lib::test_point TABLE         {slew load i j}: 30 % of the way from grid point
#                                 (1,1) to (2,2), off the grid; (i, j) = nearest point
#   lib::fexpr FUNCTION           a Liberty function as a Tcl expression over
#                                 $v(PIN) (error on bad syntax); lib::fpins its pins
#   lib::feval FUNCTION ASSIGN    its value (0/1) for a dict pin -> bit
namespace eval lib { variable templates {} }

proc lib::read {file} {
    set fh [open $file]; set txt [::read $fh]; close $fh
    regsub -all {/\*.*?\*/} $txt { } txt
    regsub -all {//[^\n]*} $txt { } txt
    regsub -all {\\\n} $txt { } txt
    set toks [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $txt]
    set pos 0
    set body [stmts $toks pos]
    set root [lindex $body 0]
    variable templates {}
    foreach g [lindex $root 3] {
        if {[lindex $g 0] eq "group" && [lindex $g 1] in {lu_table_template power_lut_template}} {
            dict set templates [lindex $g 2 0] $g
        }
    }
    return $root
}
proc lib::unq {s} { return [string trim $s \"] }
proc lib::stmts {toks posv} {
    upvar $posv pos
    set out {}
    while {$pos < [llength $toks]} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; return $out }
        if {$t eq ";"} { incr pos; continue }
        set name $t; incr pos
        set n [lindex $toks $pos]
        if {$n eq ":"} {
            incr pos; set v {}
            while {[lindex $toks $pos] ne ";" && [lindex $toks $pos] ne "\}"} { lappend v [lindex $toks $pos]; incr pos }
            lappend out [list attr $name [unq [join $v " "]]]
        } elseif {$n eq "("} {
            incr pos; set args {}
            while {[lindex $toks $pos] ne ")"} {
                set a [lindex $toks $pos]; incr pos
                if {$a ne ","} { lappend args [unq $a] }
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                lappend out [list group $name $args [stmts $toks pos]]
            } else { lappend out [list complex $name $args] }
        } else { error "liberty parse: unexpected '$n' after '$name'" }
    }
    return $out
}
proc lib::groups {node type} {
    set out {}
    foreach s [lindex $node 3] { if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} { lappend out $s } }
    return $out
}
proc lib::group {node type name} {
    foreach g [groups $node $type] { if {[lindex $g 2 0] eq $name} { return $g } }
    return {}
}
proc lib::attr {node name {def ""}} {
    foreach s [lindex $node 3] { if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return $def
}
proc lib::complex {node name} {
    foreach s [lindex $node 3] { if {[lindex $s 0] eq "complex" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return {}
}
proc lib::nums {s} { return [lmap x [split $s ,] {string trim $x}] }
proc lib::table {node} {
    variable templates
    set t [lindex $node 2 0]
    set i1 [complex $node index_1]; set i2 [complex $node index_2]
    if {$i1 eq "" && [dict exists $templates $t]} { set i1 [complex [dict get $templates $t] index_1] }
    if {$i2 eq "" && [dict exists $templates $t]} { set i2 [complex [dict get $templates $t] index_2] }
    set vals [lmap r [complex $node values] {nums $r}]
    return [list [nums [lindex $i1 0]] [nums [lindex $i2 0]] $vals]
}
# linear position of x in axis: {i f}, x = a(i) + f (a(i+1) - a(i)), clamped
proc lib::locate {axis x} {
    set n [llength $axis]
    for {set i 0} {$i < $n - 2} {incr i} { if {$x <= [lindex $axis [expr {$i+1}]]} break }
    set a [lindex $axis $i]; set b [lindex $axis [expr {$i+1}]]
    set f [expr {($x - $a) / double($b - $a)}]
    return [list $i [expr {max(0.0, min(1.0, $f))}]]
}
proc lib::bilinear {tab x y} {
    lassign $tab i1 i2 v
    lassign [locate $i1 $x] i fx
    lassign [locate $i2 $y] j fy
    set v00 [lindex $v $i $j];             set v01 [lindex $v $i [expr {$j+1}]]
    set v10 [lindex $v [expr {$i+1}] $j];  set v11 [lindex $v [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}
proc lib::test_arc {cell} {
    set clk ""
    foreach p [groups $cell pin] { if {[attr $p clock] eq "true"} { set clk [lindex $p 2 0] } }
    foreach want [list rising_edge combinational] {
        foreach p [groups $cell pin] {
            if {[attr $p direction] ne "output"} continue
            foreach t [groups $p timing] {
                set tt [attr $t timing_type combinational]
                if {$tt ne $want} continue
                if {$want eq "rising_edge" && [attr $t related_pin] ne $clk} continue
                foreach n {cell_rise cell_fall} {
                    if {[llength [groups $t $n]]} { return [list $p $t $n] }
                }
            }
        }
    }
    return {}
}
proc lib::test_point {tab} {
    lassign $tab i1 i2
    set s [expr {[lindex $i1 1] + 0.3*([lindex $i1 2] - [lindex $i1 1])}]
    set c [expr {[lindex $i2 1] + 0.3*([lindex $i2 2] - [lindex $i2 1])}]
    return [list $s $c 1 1]
}

# ---- Liberty Boolean functions (the syntax OpenSTA reads: ! and ' invert,
# ^ xor, & * and juxtaposition and, | + or, in that order of precedence;
# 0 and 1)
namespace eval lib { variable ftoks {}; variable fpos 0; variable fused {} }
proc lib::fexpr {s} {
    variable ftoks; variable fpos; variable fused
    set ftoks [regexp -all -inline {[A-Za-z_][A-Za-z_0-9\[\]\.]*|[01]|[!'&*|+^()]|\S} $s]
    set fpos 0; set fused {}
    set e [f_or]
    if {$fpos < [llength $ftoks]} { error "unexpected '[lindex $ftoks $fpos]'" }
    return $e
}
proc lib::fpins {s} { variable fused; fexpr $s; return [lsort -unique $fused] }
proc lib::f_peek {} { variable ftoks; variable fpos; return [lindex $ftoks $fpos] }
proc lib::f_next {} { variable ftoks; variable fpos; set t [lindex $ftoks $fpos]; incr fpos; return $t }
proc lib::f_or {} {
    set e [f_and]
    while {[f_peek] in {| +}} { f_next; set e "($e || [f_and])" }
    return $e
}
proc lib::f_and {} {
    set e [f_xor]
    while 1 {
        set t [f_peek]
        if {$t in {& *}} { f_next; set e "($e && [f_xor])"; continue }
        # juxtaposition: a primary follows directly
        if {$t ne "" && ($t in {( ! 0 1} || [regexp {^[A-Za-z_]} $t])} { set e "($e && [f_xor])"; continue }
        break
    }
    return $e
}
proc lib::f_xor {} {
    set e [f_not]
    while {[f_peek] eq "^"} { f_next; set e "($e != [f_not])" }
    return $e
}
proc lib::f_not {} {
    if {[f_peek] eq "!"} { f_next; return "(![f_not])" }
    set e [f_prim]
    while {[f_peek] eq "'"} { f_next; set e "(!$e)" }
    return $e
}
proc lib::f_prim {} {
    variable fused
    set t [f_next]
    if {$t eq "("} {
        set e [f_or]
        if {[f_next] ne ")"} { error "missing )" }
        return $e
    }
    if {$t eq "0" || $t eq "1"} { return $t }
    if {[regexp {^[A-Za-z_]} $t]} { lappend fused $t; return "\$v($t)" }
    error "unexpected '$t'"
}
proc lib::feval {func asg} {
    set e [fexpr $func]
    foreach {p b} $asg { set v($p) $b }
    foreach p [fpins $func] { if {![info exists v($p)]} { error "function \"$func\": no value for $p" } }
    return [expr "$e ? 1 : 0"]
}
# the value of output function FUNC of a cell for a full input assignment:
# a domino cell (clock pin CLK not in its function) holds its precharged
# value, the function with every data input low, while CLK is low
proc lib::outval {func clk asg} {
    if {$clk ne "" && [dict exists $asg $clk] && $clk ni [fpins $func]} {
        if {![dict get $asg $clk]} {
            set z [dict create]
            foreach p [fpins $func] { dict set z $p 0 }
            return [feval $func $z]
        }
    }
    return [feval $func $asg]
}
# the clock pin of a cell group ("" if none)
proc lib::clockpin {cg} {
    foreach p [groups $cg pin] { if {[attr $p clock] eq "true"} { return [lindex $p 2 0] } }
    return ""
}

# ---------------------------------------------------------------- the checks' common reading
# The cell group of `cell` in a parsed Liberty (root) read from `file`; ""
# when the file's header lists the cell as not characterized yet (its
# reason in whyvar), an error when the cell is not there at all.
proc lib::cell_group {root file cell {whyvar ""}} {
    set cg [group $root cell $cell]
    if {$cg ne ""} { return $cg }
    set fh [open $file]; set hdr [::read $fh 20000]; close $fh
    if {[regexp "Not characterized yet\[^\n\]*\n(?: \\*   \[^\n\]*\n)*? \\*   $cell: (\[^\n\]*)" $hdr -> why]} {
        if {$whyvar ne ""} { upvar 1 $whyvar w; set w $why }
        return ""
    }
    error "no cell $cell in $file"
}
# voltage_map of a parsed Liberty: dict name -> volts
proc lib::voltage_map {root} {
    set vmap [dict create]
    foreach s [lindex $root 3] {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] eq "voltage_map"} { dict set vmap [lindex $s 2 0] [lindex $s 2 1] }
    }
    return $vmap
}
# the level (V) a pin's *_signal_level attribute names, vdd without one
proc lib::pin_level {vmap pg attr vdd} {
    set n [attr $pg $attr]
    if {$n eq ""} { return $vdd }
    if {![dict exists $vmap $n]} { error "level $n has no voltage_map" }
    return [dict get $vmap $n]
}
# an output's function: "function", or "nw_function" (a plain buffer stated apart)
proc lib::pin_function {p} { set f [attr $p function]; if {$f eq ""} { set f [attr $p nw_function] }; return $f }
# an output pin's nominal load (pF): the second load index of its delay tables
proc lib::nominal_load {p} {
    foreach t [groups $p timing] {
        foreach n {cell_rise cell_fall} {
            set g [lindex [groups $t $n] 0]
            if {$g ne ""} { return [lindex [table $g] 1 1] }
        }
    }
    error "output [lindex $p 2 0] has no delay table"
}
