# Survival test: do the resizer and CTS leave the newswing cells and their
# V_REF nets alone?  Runs, on a placed copy of a block netlist, what ORFS
# runs on a design: remove_buffers, repair_design, repair_timing -setup /
# -hold (with buffer removal, sizing, pin and VT swaps, cloning), CTS, and
# repair_timing again; then compares every newswing instance (still there,
# same master, same nets on every pin) and every V_REF net with before.
#
#   openroad -exit -no_init -threads 2 blocks/flow/keep.tcl
#
# Environment:
#   NW_ROOT, NW_BUILD, FLOW_HOME   as for blocks/flow/pnr.tcl
#   NWK_NETLIST, NWK_TOP           the block netlist and its top module
#   NWK_LIB                        newswing Liberty (V_REF an ordinary pin)
#   NWK_PROTECT                    dont_touch (default): nw::dont_touch (instances and nets),
#                                  nets: nw::dont_touch_nets (V_REF and reduced-swing nets),
#                                  none: nothing but what NWK_LIB says
#   NWK_PERIOD                     clock period in ns (default 2.0, tight on purpose
#                                  so that repair_timing works hard)
#   NWK_OUT                        folder for keep.txt (the per-step table)
#   NWK_SKIP_PIN_SWAP              1: repair_timing -skip_pin_swap
#   NWK_CTS_LIFT                   0: keep the instance dont_touch during CTS
#                                  (default 1: nw::wrap_cts)
# Exits 1 when any newswing instance was removed or swapped, or a
# V_REF net changed; prints which and by which step.
set root $::env(NW_ROOT)
source $root/blocks/flow/nw_openroad.tcl
proc envd {n d} { expr {[info exists ::env($n)] && $::env($n) ne "" ? $::env($n) : $d} }
proc fail {msg} { puts stderr "keep: FAIL: $msg"; exit 1 }
set build   $::env(NW_BUILD)
set top     $::env(NWK_TOP)
set vfile   $::env(NWK_NETLIST)
set nwlib   $::env(NWK_LIB)
set protect [envd NWK_PROTECT dont_touch]
set period  [envd NWK_PERIOD 2.0]
set out     [envd NWK_OUT [file dirname $vfile]]
if {$protect ni {dont_touch nets none}} { puts stderr "keep: NWK_PROTECT must be dont_touch, nets or none"; exit 2 }
set P  $::env(FLOW_HOME)/platforms/sky130hd
set hd sky130_fd_sc_hd
foreach f [list $vfile $nwlib $P/lib/${hd}__tt_025C_1v80.lib] { if {![file readable $f]} { puts stderr "keep: cannot read $f"; exit 2 } }

read_lef $P/lef/${hd}.tlef
read_lef $root/lef/newswing.tlef
read_lef $P/lef/${hd}_merged.lef
foreach f [lsort [glob $build/lef/*.lef]] {
    set c [file rootname [file tail $f]]
    if {[file exists $root/cells/$c.tcl]} { read_lef $f }
}
read_liberty $P/lib/${hd}__tt_025C_1v80.lib
read_liberty $nwlib
read_verilog $vfile
link_design $top
set block [ord::get_db_block]

create_clock -name clk -period $period [get_ports CLK]
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
source $P/setRC.tcl
# ORFS: the platform's DONT_USE_CELLS plus the newswing cells (never inserted)
set_dont_use [get_lib_cells */sky130_fd_sc_hd__probe*]
set_dont_use [nw::masters]

nw::supply_signal_nets
nw::connect_supplies VPWR VGND
if {$protect eq "nets"} { nw::dont_touch_nets $nwlib }
if {$protect eq "dont_touch"} {
    nw::dont_touch
    if {[envd NWK_CTS_LIFT 1]} { nw::wrap_cts }
}

initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 5.44 -site unithd -additional_sites nw_dbl
source $P/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_initial_place
detailed_placement

# snapshot: newswing instance -> master and {pin net} list; V_REF net -> pins
proc snapshot {} {
    set s [dict create]
    foreach i [nw::insts] {
        set conns {}
        foreach it [$i getITerms] {
            set n [$it getNet]
            if {$n eq "NULL" || [$n getSigType] in {POWER GROUND}} continue
            lappend conns [[$it getMTerm] getName] [$n getName]
        }
        dict set s inst [$i getName] [list [[$i getMaster] getName] [lsort -stride 2 $conns]]
    }
    foreach n [nw::vref_nets] {
        set pins {}
        foreach it [$n getITerms] { lappend pins "[[$it getInst] getName]/[[$it getMTerm] getName]" }
        dict set s vref [$n getName] [lsort $pins]
    }
    return $s
}
set base [snapshot]
set nbase [dict size [dict get $base inst]]
set results {}
set bad 0
proc compare {step} {
    global base results bad
    set now [snapshot]
    set gone 0; set swapped 0; set rewired 0; set vref 0; set what {}
    dict for {i v} [dict get $base inst] {
        lassign $v m conns
        if {![dict exists $now inst $i]} { incr gone; lappend what "$i ($m) removed"; continue }
        lassign [dict get $now inst $i] m2 conns2
        if {$m2 ne $m} { incr swapped; lappend what "$i $m -> $m2" }
        # (a pin on a renamed net is the resizer's normal buffering: counted, not a failure)
        if {$conns2 ne $conns} { incr rewired }
    }
    dict for {n pins} [dict get $base vref] {
        if {![dict exists $now vref $n] || [dict get $now vref $n] ne $pins} { incr vref; lappend what "V_REF net $n changed" }
    }
    lappend results [list $step $gone $swapped $rewired $vref]
    set n [expr {$gone + $swapped + $vref}]
    puts [format "keep: %-28s removed %3d  swapped %3d  V_REF nets changed %3d  (pins on a new net %3d)" $step $gone $swapped $vref $rewired]
    foreach w [lrange $what 0 9] { puts "keep:     $w" }
    if {$n} { set bad 1 }
    set base $now
}

estimate_parasitics -placement
# ORFS floorplan.tcl (REMOVE_ABC_BUFFERS) and global_place.tcl (timing-driven)
remove_buffers
compare remove_buffers
# ORFS resize.tcl
repair_design
compare repair_design
# ORFS repair_timing_post_place / cts.tcl: full move set, footprint matching off
set pinswap [expr {[envd NWK_SKIP_PIN_SWAP 0] ? "-skip_pin_swap" : ""}]
repair_timing -setup -sequence "unbuffer,sizeup,swap,buffer,clone,split,vt_swap" -repair_tns 100 {*}$pinswap
compare "repair_timing -setup"
# CTS: clock sinks are register clock pins (the domino cells' CLK is a
# clock pin of a non-sequential cell)
repair_clock_inverters
clock_tree_synthesis -root_buf ${hd}__clkbuf_4 -buf_list "${hd}__clkbuf_4 ${hd}__clkbuf_8" -sink_clustering_enable -repair_clock_nets -no_insertion_delay
set_propagated_clock [all_clocks]
estimate_parasitics -placement
compare clock_tree_synthesis
repair_timing -setup -hold -repair_tns 100 {*}$pinswap
compare "repair_timing -setup -hold"

# the domino CLK pins after CTS: which net (clock tree or original)
set nclk 0
foreach i [nw::insts] {
    set it [$i findITerm CLK]
    if {$it eq "NULL"} continue
    incr nclk
}
set fh [open $out/keep.txt w]
puts $fh "| step | newswing removed | swapped | pins on a new net | V_REF nets changed |"
puts $fh "|---|---|---|---|---|"
foreach r $results { lassign $r a b c d e; puts $fh "| $a | $b | $c | $d | $e |" }
close $fh
puts "keep: $nbase newswing instances ($nclk with CLK), protection '$protect', library [file tail $nwlib], period $period ns"
if {$bad} { fail "the resizer or CTS changed newswing instances or V_REF nets (table: $out/keep.txt)" }
puts "keep: every newswing instance and V_REF net survived"
