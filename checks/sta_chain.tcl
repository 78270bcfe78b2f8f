# OpenSTA times a chain of domino stages (tests/cases/domino_chain.v): the
# second stage evaluates on ssd_clkdly_1's delayed clock, so the data it
# takes from the first stage are checked by the Liberty's non_seq setup and
# hold checks against that clock, and the sum half's CON (the carry half's
# precharge node, which falls in the evaluate phase) by the setup check.
# Pass: each of these five checks is found and none is violated at a 10 ns
# clock.
# Environment: LIB, NETLIST.  Run by checks/sta_chain.sh.
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design domino_chain
create_clock -name clk -period 10 [get_ports clk]
# the clock through ssd_clkdly_1 is a real delay, not an ideal clock
set_propagated_clock [all_clocks]
# data inputs change in the precharge phase, 0.5 ns after CLK falls
set_input_delay 0.5 -clock clk -clock_fall [get_ports {a b c ci}]
set_output_delay 0 -clock clk [get_ports {y s co}]
# OpenSTA checks a non_seq constraint against the same clock edge; data
# launched by a precharge (CLK falling) reach the next stage in its
# precharge and are captured by the next evaluate (the next CLK rise)
set_multicycle_path -setup 2 -fall_from [get_clocks clk]
set_multicycle_path -hold 1 -fall_from [get_clocks clk]
# the carry half's CON falls in the evaluate phase when the carry is 1; for
# the sum half that fall is a cancel, not a datum: it must come before the
# delayed clock rises (the setup check), while the hold check (a high input
# must stay high until the gate has evaluated) does not apply to it
set_false_path -hold -rise_from [get_clocks clk] -to [get_pins fs/CON]
set_load 0.005 [get_ports {y s co}]
set_input_transition 0.1 [all_inputs]
# the checks of stage-2 data pins against the delayed clock
set found 0; set bad 0
foreach {pin mms} {u2/A {max min} u2/B {max min} fs/CON {max}} {
    foreach mm $mms {
        set p [find_timing_paths -to [get_pins $pin] -path_delay $mm -group_path_count 1]
        if {![llength $p]} { puts "no $mm path to $pin"; incr bad; continue }
        set sl [get_property [lindex $p 0] slack]
        set ck [get_property [lindex $p 0] endpoint_clock_pin]
        puts [format "%s %s check: slack %s ns (clock pin %s)" $pin [expr {$mm eq "max" ? "setup" : "hold"}] $sl [get_full_name $ck]]
        incr found
        if {$sl eq "" || $sl < 0} { incr bad }
    }
}
report_checks -path_delay max -to [get_pins u2/A] -format full_clock_expanded
report_checks -path_delay max -to [get_pins fs/CON] -format full_clock_expanded
puts "checks found $found, failing $bad"
exit [expr {$bad ? 1 : 0}]
