# The cells of each version of the Braun block, and what the generator and
# the benches need to know about a cell (pins, directions, V_REF gates),
# read from the cells' own sources (verilog/, schematics/, the kit's SPICE).
namespace eval braun {}
source [file join [file dirname [file normalize [info script]]] .. flow netlib.tcl]

proc braun::styles {} { return {dom rjb ssd ssdv hd} }

proc braun::style {s} {
    set hd sky130_fd_sc_hd
    switch -- $s {
        dom  { return [dict create domino 1 and dom_and2_1 carry dom_fa_carry_1 sum dom_fa_sum_1 rcv "" rcv_needed 0 vref ssd_vref_n0 clkdly ssd_clkdly_1] }
        rjb  { return [dict create domino 1 and rjb_and2_1 carry rjb_fa_carry_1 sum rjb_fa_sum_1 rcv ssd_rcv_1 rcv_needed 1 vref ssd_vref_n0 clkdly ssd_clkdly_1] }
        ssd  { return [dict create domino 1 and ssd_and2_1 carry ssd_fa_carry_1 sum ssd_fa_sum_1 rcv ssd_rcv_1 rcv_needed 1 vref ssd_vref_n0 clkdly ssd_clkdly_1] }
        ssdv { return [dict create domino 1 and ssdv_and2_1 carry ssdv_fa_carry_1 sum ssdv_fa_sum_1 rcv ssd_rcv_1 rcv_needed 1 vref ssd_vref_n0 clkdly ssd_clkdly_1] }
        hd   { return [dict create domino 0 and ${hd}__and2_1 ha ${hd}__ha_1 fa ${hd}__fa_1 rcv "" rcv_needed 0 vref ""] }
    }
    error "unknown style $s"
}

set braun::ROOT [file normalize [expr {[info exists ::env(NW_ROOT)] ? $::env(NW_ROOT) : [file join [file dirname [file normalize [info script]]] .. ..]}]]
proc braun::root {} { return $braun::ROOT }
proc braun::kit_spice {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/[expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}
proc braun::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the schematic of a newswing cell: $NW_BUILD/sch/<cell>.spice (the make
# rule copies schematics/ there and derives the ssdv_ twins)
proc braun::schematic {cell} {
    set f [expr {[info exists ::env(NW_BUILD)] ? $::env(NW_BUILD) : "[root]/build"}]/sch/$cell.spice
    if {![file exists $f]} { error "no schematic $f (make B=... $f)" }
    return $f
}

variable braun::pincache [dict create]
# subcircuit pin order
proc braun::subckt_pins {cell} {
    variable pincache
    if {[dict exists $pincache $cell]} { return [dict get $pincache $cell] }
    set f [expr {[string match sky130_fd_sc_hd__* $cell] ? [kit_spice] : [schematic $cell]}]
    set txt [slurp $f]
    regsub -all {\n\+} $txt { } txt
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} { error "no .subckt $cell in $f" }
    set p [regexp -all -inline {\S+} $p]
    dict set pincache $cell $p
    return $p
}

# pin direction: newswing cells from verilog/<cell>.v, kit cells by name
proc braun::is_input {cell pin} {
    if {[string match sky130_fd_sc_hd__* $cell]} { return [expr {$pin ni {X COUT SUM HI LO}}] }
    foreach p [nl::v_ports [root]/verilog/$cell.v] {
        if {[lindex $p 0] eq $pin} { return [expr {[lindex $p 1] eq "input"}] }
    }
    error "$cell has no pin $pin in verilog/$cell.v"
}

# the generator's load: devices whose gate is V_REF (blocks/flow/netlib.tcl)
proc braun::vref_gates {cell} {
    if {[string match sky130_fd_sc_hd__* $cell] || [string match ssd_vref_* $cell]} { return 0 }
    return [nl::clamp_gates [schematic $cell] $cell]
}
# what one generator serves, as its schematic states it
proc braun::vref_limit {cell} { return [nl::vref_limit [schematic $cell]] }

# The damaged copy of the tests: a netlist (SPICE text) with the nets a[1]
# and a[2] swapped inside the block TOP -- the wiring, not its pins (the
# ".subckt TOP" line keeps its order)
proc braun::swap_a12 {txt top} {
    regsub -all {\n\+} $txt { } txt
    set out {}
    foreach line [split $txt \n] {
        if {![regexp "^\\.subckt\\s+$top\\s" $line]} {
            set line [string map {{a[1]} {a[2]} {a[2]} {a[1]}} $line]
        }
        lappend out $line
    }
    return [join $out \n]
}
