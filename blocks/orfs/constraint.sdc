# nw_demo: 10 ns clock; inputs change after the rising edge, outputs are
# taken by the next rising edge.
create_clock -name clk -period 10 [get_ports clk]
set_input_delay  1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# Domino timing (as checks/sta_chain.tcl): OpenSTA checks a domino input's
# non_seq constraint against the same CLK edge, and a domino output's
# precharge (CLK falling) reaches the next stage in its precharge, to be
# used by the next evaluate (the next CLK rise).  The carry half's CON falls
# in the evaluate phase: for the sum half that fall is a cancel that must come
# before the delayed clock rises (setup), the hold check does not apply.
set domino_out [get_pins {*u_c/CO *u_c/CON}]
set_multicycle_path -setup 2 -fall_from [get_clocks clk] -through $domino_out
set_multicycle_path -hold 1 -fall_from [get_clocks clk] -through $domino_out
set_false_path -hold -rise_from [get_clocks clk] -to [get_pins *u_s/CON]
