# OpenSTA timing of a Braun block and its maximum clock frequency.
#   sta -no_init -no_splash -exit blocks/braun/sta.tcl
# Environment: BRAUN_TOP (braun_<style>), BRAUN_NETLIST (Verilog), BRAUN_LIBS
# (Liberty files, space-separated), BRAUN_SPEF (optional: parasitics of the
# routed block), BRAUN_OUT (report file).
#
# Domino blocks (the conventions of checks/sta_chain.tcl): CLK is a clock,
# 50 % duty, high = evaluate; the delayed clocks are CLK propagated through
# the ssd_clkdly_1 chain (real delays).  a and b change 0.3 ns into the
# precharge (after CLK falls).  Checks:
#   - every data pin's non_seq setup and hold against its stage's clock
#     (falling data launched by a precharge are captured by the next
#     evaluate: multicycle 2 from the falling edge);
#   - a sum half's CON (the carry half's precharge node, which falls in the
#     evaluate phase) must fall before the sum half's clock rises: the setup
#     check against the same rising edge; its hold check does not apply;
#   - the product must be at the pins by the sampling edge, CLK falling:
#     output delay 0 against the falling edge.
# The static hd block: its inputs launched at the cycle start, the product
# captured at the end of the cycle (output delay 0 against the next edge of
# a virtual clock).
# The maximum frequency is the largest 1/period (searched, 1 ps) at which
# every setup check has slack >= 0; CON setup checks do not depend on the
# period (same edge): if one fails the block has no working frequency.
proc need {n} { if {![info exists ::env($n)] || $::env($n) eq ""} { puts stderr "braun sta: $n is not set"; exit 2 }; return $::env($n) }
set top [need BRAUN_TOP]
set out [need BRAUN_OUT]
foreach l [need BRAUN_LIBS] { read_liberty $l }
read_verilog [need BRAUN_NETLIST]
link_design $top
if {[info exists ::env(BRAUN_SPEF)] && $::env(BRAUN_SPEF) ne ""} { read_spef $::env(BRAUN_SPEF) }
set domino [expr {[llength [get_ports -quiet CLK]] > 0}]
set ins [get_ports {a[*] b[*]}]
set outs [get_ports {p[*]}]
set_load 0.005 $outs
set_input_transition 0.06 [concat $ins [get_ports -quiet CLK]]

proc constrain {period} {
    global domino ins outs
    if {$domino} {
        create_clock -name clk -period $period -waveform [list 0 [expr {$period/2.0}]] [get_ports CLK]
        set_propagated_clock [all_clocks]
        set_input_delay 0.3 -clock clk -clock_fall $ins
        set_output_delay 0 -clock clk -clock_fall $outs
        set_multicycle_path -setup 2 -fall_from [get_clocks clk]
        set_multicycle_path -hold 1 -fall_from [get_clocks clk]
        set cons [get_pins -quiet -hierarchical */CON -filter "direction == input"]
        if {[llength $cons]} { set_false_path -hold -rise_from [get_clocks clk] -to $cons }
    } else {
        create_clock -name vclk -period $period
        set_input_delay 0 -clock vclk $ins
        set_output_delay 0 -clock vclk $outs
    }
}
proc worst {} {
    set p [find_timing_paths -path_delay max -group_path_count 1]
    if {![llength $p]} { return "" }
    return [get_property [lindex $p 0] slack]
}

set fh [open $out w]
constrain 1000.0
set w [worst]
if {$w eq ""} { puts stderr "braun sta: no timing path"; exit 1 }
# CON checks (period-independent)
set conslack ""
if {$domino} {
    foreach pin [get_pins -quiet -hierarchical */CON -filter "direction == input"] {
        set p [find_timing_paths -to $pin -path_delay max -group_path_count 1]
        if {![llength $p]} { puts $fh "no setup check found on [get_full_name $pin]"; set conslack -1e9; continue }
        set s [get_property [lindex $p 0] slack]
        if {$conslack eq "" || $s < $conslack} { set conslack $s; set conpin [get_full_name $pin] }
    }
    puts $fh [format "CON setup: worst slack %.3f ns (%s)" $conslack $conpin]
}
# worst output arrival at a long period
set p [find_timing_paths -to $outs -path_delay max -group_path_count 1]
set arr [get_property [lindex [get_property [lindex $p 0] points] end] arrival]
puts $fh [format "latest product bit: %.3f ns after the clock edge (%s)" $arr [get_full_name [get_property [lindex $p 0] endpoint]]]
# search the shortest period with every setup slack >= 0
if {$domino && $conslack < 0} {
    puts $fh "fmax_mhz 0 (a CON setup check fails at every period)"
} else {
    set lo 0.1; set hi 1000.0
    while {$hi - $lo > 0.001} {
        set mid [expr {($lo + $hi) / 2.0}]
        constrain $mid
        if {[worst] >= 0} { set hi $mid } else { set lo $mid }
    }
    constrain $hi
    puts $fh [format "min_period_ns %.3f" $hi]
    puts $fh [format "fmax_mhz %.1f" [expr {1000.0 / $hi}]]
    report_checks -path_delay max -format full_clock_expanded > $out.paths
}
# hold checks at the min period
set hp [find_timing_paths -path_delay min -group_path_count 1]
if {[llength $hp]} { puts $fh [format "worst hold slack: %.3f ns" [get_property [lindex $hp 0] slack]] }
close $fh
puts [exec cat $out]
