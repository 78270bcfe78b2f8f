# Netlist helpers of the block flow (plain tclsh; no EDA tool needed).
#
#   source blocks/flow/netlib.tcl
#
#   nl::cells ROOT                  the library: cells/*.tcl except build.tcl
#   nl::lef_pins LEF                {pin direction use} of the (first) MACRO
#   nl::v_ports VFILE               {name direction} of a Verilog model's module
#   nl::clamp_gates SCH CELL        devices of .subckt CELL whose gate is V_REF
#   nl::vref_limit SCH              "serves at most N clamp gates" of a V_REF
#                                   generator's schematic (its stated load)
#   nl::read_verilog FILE           parse a structural netlist -> dict
#                                   {top ports insts} (insts: {name master {pin net ...}})
#   nl::rng_seed N / nl::rng_int N  a fixed LCG (the same numbers on every Tcl)
namespace eval nl {
    variable supplies {VPWR VGND VPB VNB}
    variable state 1
}

proc nl::die {msg} { puts stderr "netlist: $msg"; exit 2 }
proc nl::slurp {f} {
    if {![file readable $f]} { nl::die "cannot read $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

proc nl::cells {root} {
    set l {}
    foreach f [lsort [glob -nocomplain $root/cells/*.tcl]] {
        set c [file rootname [file tail $f]]
        if {$c ne "build"} { lappend l $c }
    }
    return $l
}

proc nl::lef_pins {file} {
    set pins {}; set pin ""
    foreach line [split [nl::slurp $file] \n] {
        set w [string trim $line]
        if {[regexp {^PIN\s+(\S+)} $w -> p]} { set pin $p; set dir ""; set use SIGNAL; continue }
        if {$pin eq ""} continue
        regexp {^DIRECTION\s+(\S+)} $w -> dir
        regexp {^USE\s+(\S+)} $w -> use
        if {[regexp "^END\\s+$pin\$" $w]} { lappend pins [list $pin $dir $use]; set pin "" }
    }
    if {![llength $pins]} { nl::die "no pins in $file" }
    return $pins
}

proc nl::v_ports {file} {
    set txt [nl::slurp $file]
    regsub -all {//[^\n]*} $txt {} txt
    regsub -all {/\*.*?\*/} $txt {} txt
    if {![regexp {module\s+\w+\s*\((.*?)\)\s*;(.*?)endmodule} $txt -> hdr body]} { nl::die "no module in $file" }
    set ports {}
    # ANSI header (input A, output X) or a list of names declared in the body
    set dir ""
    foreach item [split $hdr ,] {
        set w [string trim $item]
        if {[regexp {^(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)$} $w -> dir n]} {
            lappend ports [list $n $dir]
        } elseif {[regexp {^\w+$} $w]} {
            if {[regexp "(input|output|inout)\\s+(?:wire\\s+|reg\\s+)?\[^;\]*\\m$w\\M" $body -> d]} {
                lappend ports [list $w $d]
            } elseif {$dir ne ""} {
                lappend ports [list $w $dir]
            } else { nl::die "$file: no direction for port $w" }
        }
    }
    return $ports
}

# {cell count} of every .subckt CELL device line whose gate (2nd node) is V_REF
proc nl::clamp_gates {sch cell} {
    set in 0; set n 0
    foreach line [split [nl::slurp $sch] \n] {
        set w [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $w]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $w]} break
        if {[regexp -nocase {^[xm]\S*\s+\S+\s+(\S+)\s+\S+\s+\S+} $w -> g] && $g eq "V_REF"} { incr n }
    }
    if {!$in} { nl::die "no .subckt $cell in $sch" }
    return $n
}

proc nl::vref_limit {sch} {
    if {![regexp {serves\s+at\s+most\s+(\d+)\s+clamp\s+gates} [nl::slurp $sch] -> n]} {
        nl::die "$sch states no V_REF load (\"serves at most N clamp gates\")"
    }
    return $n
}

# Structural Verilog: one module (the last one if several); escaped names kept
# without the backslash.  Returns dict: top, ports {name dir}, insts {name master conns}
proc nl::read_verilog {file} {
    set t [nl::slurp $file]
    regsub -all {//[^\n]*} $t {} t
    regsub -all {/\*.*?\*/} $t {} t
    # attributes (* ... *)
    regsub -all {\(\*[^*]*\*\)} $t {} t
    # escaped identifiers: \name<space>  ->  name
    regsub -all {\\(\S+)\s} $t {\1 } t
    # the last module, by plain string search (non-greedy regexps over a
    # large netlist are slow in Tcl)
    set a [string last "module " $t]
    set e [string first "endmodule" $t $a]
    if {$a < 0 || $e < 0 || ![regexp {^module\s+(\S+?)\s*\(} [string range $t $a [expr {$a + 300}]] -> top]} {
        nl::die "no module in $file"
    }
    set h [string first ";" $t $a]
    set body [string range $t [expr {$h + 1}] [expr {$e - 1}]]
    set ports {}
    foreach st [split $body ";"] {
        set st [string trim $st]
        if {[regexp {^(input|output|inout)\s+(.*)$} $st -> d rest]} {
            regsub {^(wire|reg)\s+} $rest {} rest
            regsub {^\[\s*\d+\s*:\s*\d+\s*\]\s*} $rest {} rest
            foreach n [split $rest ,] { lappend ports [list [string trim $n] $d] }
        }
    }
    set insts {}
    foreach st [split $body ";"] {
        set st [string trim $st]
        if {[regexp {^(input|output|inout|wire|reg|assign|supply0|supply1)\M} $st]} continue
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $st -> m i c]} continue
        set conns {}
        foreach {- p n} [regexp -all -inline {\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)} $c] { lappend conns $p $n }
        lappend insts [list $i $m $conns]
    }
    return [dict create top $top ports $ports insts $insts]
}

# a fixed 31-bit LCG (Park-Miller): the same sequence on every Tcl
proc nl::rng_seed {s} { variable state; set state [expr {($s % 2147483646) + 1}] }
proc nl::rng_int {n} {
    variable state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {$state % $n}]
}
proc nl::rng_pick {l} { return [lindex $l [nl::rng_int [llength $l]]] }
proc nl::rng_shuffle {l} {
    for {set i [expr {[llength $l] - 1}]} {$i > 0} {incr i -1} {
        set j [nl::rng_int [expr {$i + 1}]]
        set t [lindex $l $i]; lset l $i [lindex $l $j]; lset l $j $t
    }
    return $l
}
