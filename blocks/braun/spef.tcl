# Wire parasitics of a routed block for OpenSTA: OpenRCX with the sky130hd
# platform's rules on $NWB_OUT/$NWB_TOP.odb -> $NWB_OUT/$NWB_TOP.spef
#   openroad -exit -no_init blocks/braun/spef.tcl
set out $::env(NWB_OUT); set top $::env(NWB_TOP)
set rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
foreach f [list $out/$top.odb $rules] { if {![file exists $f]} { puts stderr "braun spef: missing $f"; exit 2 } }
read_db $out/$top.odb
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/$top.spef
