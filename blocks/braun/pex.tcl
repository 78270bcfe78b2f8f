# Magic extraction of a block's merged GDS with every parasitic capacitance
# (ext2spice cthresh 0, hierarchical: the cells stay subcircuits), as the
# cells' sign-off extraction does (checks/extract.tcl), for the ngspice bench.
#   NWB_OUT=... NWB_TOP=... magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/braun/pex.tcl
# Reads $NWB_OUT/$NWB_TOP.gds; writes $NWB_OUT/$NWB_TOP.pex.spice (.ext files in $NWB_OUT/pex).
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set out [chk::env NWB_OUT]; set top [chk::env NWB_TOP]
    file delete -force $out/pex; file mkdir $out/pex; cd $out/pex
    gds readonly true; gds read $out/$top.gds
    load $top -silent; select top cell
    extract path $out/pex; extract all
    ext2spice lvs; ext2spice cthresh 0
    ext2spice -p $out/pex -o $out/$top.pex.spice
    if {![file exists $out/$top.pex.spice]} { chk::fail "extraction of $top wrote no netlist" }
    chk::canonical_caps $out/$top.pex.spice
}
