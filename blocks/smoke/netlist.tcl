# Smoke block netlist: one instance of every newswing cell (cells/*.tcl,
# except cells/build.tcl), driven and loaded by sky130_fd_sc_hd cells.
#
#   tclsh blocks/smoke/netlist.tcl [OUT.v]      (default build/smoke/smoke.v)
#
# Pins of each cell come from its LEF (build/lef/<cell>.lef, `make views`):
#   - every signal input except CLK/V_REF: its own block input port
#     i_<cell>_<pin> through a sky130_fd_sc_hd__buf_1;
#   - CLK: block port CLK through one sky130_fd_sc_hd__clkbuf_1 to every cell;
#   - V_REF and VPWRA (the extra supplies): straight to block ports of the
#     same name (block pins for now); a V_REF generator's V_REF output goes
#     to a block output port of its own, o_<cell>_V_REF;
#   - every output: a sky130_fd_sc_hd__buf_1 load driving block port
#     o_<cell>_<pin>.
# The cell list and the ports are cross-checked with verilog/<cell>.v.
# Supplies VPWR/VGND/VPB/VNB are left to OpenROAD's global_connect.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out  [expr {$argc > 0 ? [lindex $argv 0] : "$root/build/smoke/smoke.v"}]
set extra_supplies {V_REF VPWRA}
set supplies {VPWR VGND VPB VNB}

proc die {msg} { puts stderr "smoke netlist: $msg"; exit 1 }

proc cells {root} {
    set l {}
    foreach f [lsort [glob -nocomplain $root/cells/*.tcl]] {
        set c [file rootname [file tail $f]]
        if {$c ne "build"} { lappend l $c }
    }
    return $l
}

# {pin direction use} for every PIN of the LEF macro
proc lef_pins {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set pins {}
    set pin ""
    foreach line [split $txt \n] {
        set w [string trim $line]
        if {[regexp {^PIN\s+(\S+)} $w -> p]} { set pin $p; set dir ""; set use SIGNAL; continue }
        if {$pin eq ""} continue
        regexp {^DIRECTION\s+(\S+)} $w -> dir
        regexp {^USE\s+(\S+)} $w -> use
        if {[regexp "^END\\s+$pin\$" $w]} { lappend pins [list $pin $dir $use]; set pin "" }
    }
    if {![llength $pins]} { die "no pins in $file for $cell" }
    return $pins
}

# ports of the Verilog model: {name direction}
proc v_ports {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {//[^\n]*} $txt {} txt
    if {![regexp {module\s+\S+\s*\(([^)]*)\)} $txt -> plist]} { die "no module header in $file" }
    set l {}
    foreach p [split $plist ,] {
        set p [string trim $p]
        if {[regexp {^(input|output|inout)\s+(?:wire\s+)?(\S+)$} $p -> d n]} { lappend l [list $n $d] }
    }
    return $l
}

set cells [cells $root]
if {![llength $cells]} { die "no cells in $root/cells" }

set ports {CLK}; set pdecl {"  input CLK;"}
set body {}; set wires {}
set used_extra {}
set clkpins {}
lappend body "  sky130_fd_sc_hd__clkbuf_1 u_clkbuf (.A(CLK), .X(clk_buf));"
lappend wires clk_buf

foreach c $cells {
    set lef $root/build/lef/$c.lef
    if {![file exists $lef]} { die "no LEF $lef (run `make views`)" }
    set vfile $root/verilog/$c.v
    if {![file exists $vfile]} { die "no Verilog model $vfile" }
    set lpins [lef_pins $lef $c]
    # cross-check: every non-supply LEF pin is a Verilog port and vice versa
    set lnames {}
    foreach p $lpins { lassign $p n d u; if {$n ni $supplies} { lappend lnames $n } }
    set vnames {}
    foreach p [v_ports $vfile] { lappend vnames [lindex $p 0] }
    if {[lsort $lnames] ne [lsort $vnames]} {
        die "$c: LEF pins {[lsort $lnames]} differ from Verilog ports {[lsort $vnames]}"
    }
    set conns {}
    foreach p $lpins {
        lassign $p n d u
        if {$n in $supplies} continue
        if {$n in $extra_supplies && $d eq "OUTPUT"} {
            # a V_REF generator: its level leaves on a block pin of its own
            # (never onto the V_REF net the clamp gates share)
            set port o_${c}_$n
            lappend ports $port; lappend pdecl "  output $port;"
            lappend conns ".$n\($port\)"
        } elseif {$n in $extra_supplies} {
            if {$n ni $used_extra} { lappend used_extra $n }
            lappend conns ".$n\($n\)"
        } elseif {$n eq "CLK"} {
            lappend conns ".CLK(clk_buf)"
        } elseif {$d eq "INPUT"} {
            set port i_${c}_$n; set net n_${c}_$n
            lappend ports $port; lappend pdecl "  input $port;"
            lappend wires $net
            lappend body "  sky130_fd_sc_hd__buf_1 u_drv_${c}_$n (.A($port), .X($net));"
            lappend conns ".$n\($net\)"
        } elseif {$d eq "OUTPUT"} {
            set port o_${c}_$n; set net n_${c}_$n
            lappend ports $port; lappend pdecl "  output $port;"
            lappend wires $net
            lappend body "  sky130_fd_sc_hd__buf_1 u_load_${c}_$n (.A($net), .X($port));"
            lappend conns ".$n\($net\)"
        } else {
            die "$c: pin $n has direction '$d' (USE $u): no rule for it"
        }
    }
    lappend body "  $c u_$c ([join $conns {, }]);"
}
foreach s $used_extra { lappend ports $s; lappend pdecl "  input $s;" }

file mkdir [file dirname $out]
set fh [open $out w]
puts $fh "// smoke block: one instance of every newswing cell ([llength $cells]), generated by"
puts $fh "// blocks/smoke/netlist.tcl from cells/*.tcl and build/lef/*.lef. Do not edit."
puts $fh "module smoke ([join $ports {, }]);"
puts $fh [join $pdecl \n]
foreach w $wires { puts $fh "  wire $w;" }
puts $fh [join $body \n]
puts $fh "endmodule"
close $fh
puts "smoke netlist: $out ([llength $cells] newswing cells: $cells)"
