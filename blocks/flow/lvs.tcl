# netgen LVS of a block: Magic extraction of the merged GDS against the
# routed Verilog (with power, taps, fill) + the newswing schematics
# ($NW_BUILD/sch/<cell>.spice, hand-written) + the kit's sky130_fd_sc_hd SPICE.
#   NWB_OUT=... NWB_TOP=... NWB_CELLS="c1 c2 .." NWB_VERILOG=... netgen -batch source blocks/flow/lvs.tcl
set out   $env(NWB_OUT)
set top   $env(NWB_TOP)
set build $env(NW_BUILD)
set pdk   $env(PDK_ROOT)/sky130A
set src   [expr {[info exists env(NWB_VERILOG)] ? $env(NWB_VERILOG) : "$out/$top.routed.v"}]
set c1 [readnet spice $out/$top.ext.spice]
set c2 [readnet spice $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
foreach c $env(NWB_CELLS) { readnet spice $build/sch/$c.spice $c2 }
readnet verilog $src $c2
lvs "$c1 $top" "$c2 $top" $pdk/libs.tech/netgen/sky130A_setup.tcl $out/$top.lvs.rpt
quit
