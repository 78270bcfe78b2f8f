# The generated netlist computes a x b: Icarus Verilog on the structural
# Verilog with the cells' own models (verilog/<cell>.v; the kit's functional
# models for sky130_fd_sc_hd cells), every one of the 256 products, with CLK
# high (the domino models: output = CLK & function; every delayed clock
# equals CLK at the end of a phase).
#
#   tclsh blocks/braun/logic.tcl STYLE NETLIST.v WORKDIR
# Exits 1 on a wrong product (one line each), 2 when it cannot run.
set here [file dirname [file normalize [info script]]]
source $here/style.tcl
lassign $argv style vfile work
if {$work eq ""} { puts stderr "usage: tclsh blocks/braun/logic.tcl STYLE NETLIST.v WORKDIR"; exit 2 }
if {$style ni [braun::styles]} { puts stderr "braun logic: unknown style '$style'"; exit 2 }
if {![file exists $vfile]} { puts stderr "braun logic: no netlist $vfile"; exit 2 }
if {[catch {exec which iverilog}]} { puts stderr "braun logic: iverilog is not on PATH"; exit 2 }
file mkdir $work
set S [braun::style $style]
set nl [nl::read_verilog $vfile]
set top [dict get $nl top]
set models {}
set kit 0
foreach m [lsort -unique [lmap i [dict get $nl insts] {lindex $i 1}]] {
    if {[string match sky130_fd_sc_hd__* $m]} { set kit 1; continue }
    lappend models [braun::root]/verilog/$m.v
}
set flags {}
if {$kit} {
    set kv [file dirname [braun::kit_spice]]/../verilog
    lappend models $kv/primitives.v $kv/sky130_fd_sc_hd.v
    lappend flags -DFUNCTIONAL -DUNIT_DELAY=#1
}
set tb $work/tb.v
set fh [open $tb w]
puts $fh "`timescale 1ns/1ps\nmodule tb;\n  reg \[3:0\] a, b; reg CLK; wire \[7:0\] p; integer i, j, bad;"
puts $fh "  $top dut ([expr {[dict get $S domino] ? ".CLK(CLK), " : ""}].a(a), .b(b), .p(p));"
puts $fh "  initial begin bad = 0; CLK = 1;"
puts $fh "    for (i = 0; i < 16; i = i + 1) for (j = 0; j < 16; j = j + 1) begin"
puts $fh "      a = i; b = j; #10;"
puts $fh "      if (p !== i*j) begin bad = bad + 1; \$display(\"wrong: %0d x %0d = %0d, expected %0d\", i, j, p, i*j); end"
puts $fh "    end"
puts $fh "    \$display(\"products wrong: %0d of 256\", bad); \$finish;\n  end\nendmodule"
close $fh
if {[catch {exec iverilog -g2005 {*}$flags -o $work/tb.vvp $tb $vfile {*}$models 2>@1} e]} {
    puts stderr "braun logic: iverilog failed: $e"; exit 2
}
set out [exec vvp -n $work/tb.vvp]
puts $out
if {![regexp {products wrong: (\d+) of 256} $out -> n]} { puts stderr "braun logic: no verdict"; exit 2 }
exit [expr {$n ? 1 : 0}]
