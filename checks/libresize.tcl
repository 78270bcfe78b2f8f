# OpenROAD's resizer must leave the domino cells alone: a small netlist
# (tests/cases/resize_guard.v: a V_REF generator, ssd_clkdly_1 delaying
# the clock of a second stage, ssd_and2_1 and rjb_and2_1 evaluating, an
# ssd_rcv_1 receiving the reduced-swing output into an hd flop, hd buffers
# on the way) is placed and run through remove_buffers, repair_design and
# repair_timing (setup and hold) with the clock tight enough that
# repair_timing has work to do.  Pass: every newswing instance is still
# there with its own master (none removed, none swapped), and the hd
# buffers the resizer may remove are the only instances that went.
# Input pins the resizer swaps on a newswing instance (SwapPinsMove: the
# function is unchanged) are reported, and fail when one is the cell's
# clock pin (the clock on a data transistor).  The run also reports
# what OpenROAD made of each cell (dont_use, is_buffer).  Found with this
# test: dont_use stops repair_timing swapping a domino cell for another of
# the same function; is_level_shifter keeps ssd_rcv_1 from being a buffer
# that remove_buffers deletes; nothing in the Liberty (dont_use, dont_touch,
# is_clock_cell) keeps a cell whose function is a buffer, so ssd_clkdly_1
# states its function as nw_function; with CLK in a domino function
# (CLK & A & B) repair_timing swapped CLK and B, so functions leave CLK out.
# Environment: LIB (our Liberty), NETLIST, NW_ROOT, PDK_ROOT, PDK.
#   openroad -no_init -exit checks/libresize.tcl ; exit 0 pass, 1 fail
set R $env(NW_ROOT)
set KIT $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd
proc fail {m} { puts "libresize: FAIL: $m"; exit 1 }
read_lef $KIT/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $KIT/lef/sky130_fd_sc_hd.lef
read_lef $R/lef/newswing.tlef
foreach f [lsort [glob $R/lef/*.lef]] { if {[file tail $f] ne "newswing.tlef"} { read_lef $f } }
read_liberty $KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $env(LIB)
# the clock pins of our cells (a swap of one of them is a functional error)
source $R/char/lib/libparse.tcl
set clkpins [dict create]
foreach cg [lib::groups [lib::read $env(LIB)] cell] { dict set clkpins [lindex $cg 2 0] [lib::clockpin $cg] }
read_verilog $env(NETLIST)
link_design resize_guard
set block [ord::get_db_block]

# what OpenROAD / OpenSTA make of our cells
foreach c {ssd_rcv_1 ssd_clkdly_1 ssd_and2_1 rjb_and2_1 ssd_vref_n0} {
    set lc [get_lib_cells */$c]
    if {$lc eq ""} { fail "no Liberty cell $c" }
    set lc [lindex $lc 0]
    puts [format "libresize: %-13s dont_use %s, is_buffer %s" $c [get_property $lc dont_use] [$lc is_buffer]]
}
# the newswing instances before
set before [dict create]; set conns [dict create]
proc pinnets {i} {
    set out [dict create]
    foreach it [$i getITerms] {
        set n [$it getNet]
        if {$n ne "NULL" && [[$it getMTerm] getSigType] ni {POWER GROUND}} { dict set out [[$it getMTerm] getName] [$n getName] }
    }
    return $out
}
foreach i [$block getInsts] {
    set m [[$i getMaster] getName]
    if {![string match sky130_fd_sc_hd__* $m]} { dict set before [$i getName] $m; dict set conns [$i getName] [pinnets $i] }
}
puts "libresize: newswing instances: [dict size $before]"

create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {a b}]
set_output_delay 0.2 -clock clk [get_ports {q}]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [get_ports q]

initialize_floorplan -utilization 10 -aspect_ratio 1 -core_space 5.44 -site unithd -additional_sites nw_dbl
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.3
detailed_placement
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
estimate_parasitics -placement

proc check {step} {
    global block before conns
    set now [dict create]
    foreach i [$block getInsts] { dict set now [$i getName] [[$i getMaster] getName] }
    set bad 0
    dict for {n m} $before {
        if {![dict exists $now $n]} { puts "libresize: after $step: $n ($m) was removed"; incr bad; continue }
        if {[dict get $now $n] ne $m} { puts "libresize: after $step: $n swapped from $m to [dict get $now $n]"; incr bad; continue }
        # input pins swapped (the function is the same: reported, not failed)
        set pn [pinnets [$block findInst $n]]
        set old [dict get $conns $n]
        dict for {pin net} $old {
            if {![dict exists $pn $pin] || [dict get $pn $pin] eq $net} continue
            set newnet [dict get $pn $pin]
            # a swap: the pin took the net another pin of this instance had
            set from ""
            dict for {q qn} $old { if {$q ne $pin && $qn eq $newnet} { set from $q } }
            if {$from eq ""} { puts "libresize: after $step: $n ($m) pin $pin now on $newnet (was $net: a buffer before it went)"; continue }
            puts "libresize: after $step: $n ($m) pin $pin swapped with pin $from"
            if {[dict exists $::clkpins $m] && $pin eq [dict get $::clkpins $m]} { puts "libresize: after $step: $n ($m): its clock pin $pin was swapped with data pin $from"; incr bad }
        }
        dict set conns $n $pn
    }
    set hd 0
    dict for {n m} $now { if {[string match sky130_fd_sc_hd__* $m]} { incr hd } }
    puts "libresize: after $step: [dict size $now] instances ($hd hd), newswing [expr {$bad ? "CHANGED" : "unchanged"}]"
    return $bad
}
set bad 0
remove_buffers
incr bad [check remove_buffers]
repair_design
incr bad [check repair_design]
repair_timing -setup
incr bad [check "repair_timing -setup"]
repair_timing -hold
incr bad [check "repair_timing -hold"]
if {$bad} { fail "the resizer changed $bad newswing instance(s)" }
puts "libresize: pass: every newswing instance kept its master through remove_buffers, repair_design and repair_timing"
exit 0
