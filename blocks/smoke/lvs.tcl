# netgen LVS of the smoke block: Magic extraction of the merged GDS against
# the routed Verilog (with power, taps, fill) + the newswing schematics
# (build/sch/<cell>.spice, hand-written) + the kit's sky130_fd_sc_hd SPICE.
#   SMOKE_OUT=... SMOKE_CELLS="c1 c2 .." netgen -batch source blocks/smoke/lvs.tcl
set out   $env(SMOKE_OUT)
set root  $env(NW_ROOT)
set pdk   $env(PDK_ROOT)/sky130A
set c1 [readnet spice $out/smoke.ext.spice]
set c2 [readnet spice $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
foreach c $env(SMOKE_CELLS) { readnet spice $root/build/sch/$c.spice $c2 }
readnet verilog $out/smoke.routed.v $c2
lvs "$c1 smoke" "$c2 smoke" $pdk/libs.tech/netgen/sky130A_setup.tcl $out/smoke.lvs.rpt
quit
