# Magic extraction of a block's merged GDS, for netgen LVS (devices and
# connectivity only).
#   NWB_OUT=... NWB_TOP=... magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/flow/extract.tcl
# Reads $NWB_OUT/$NWB_TOP.gds, writes $NWB_OUT/$NWB_TOP.ext.spice (.ext files in $NWB_OUT/ext).
# LVS needs no parasitics: capacitance, coupling, resistance and lengths are
# switched off (the coupling-capacitance search of the routed top cell over
# every subcell is what made extraction of a routed block take minutes).
set out $env(NWB_OUT)
set top $env(NWB_TOP)
if {[catch {
    file delete -force $out/ext
    file mkdir $out/ext
    cd $out/ext
    gds readonly true
    gds read $out/$top.gds
    load $top -silent
    select top cell
    extract path $out/ext
    extract no all
    extract all
    ext2spice lvs
    ext2spice -p $out/ext -o $out/$top.ext.spice
} err]} {
    puts stderr "block extract: FAIL: $err"
    quit -noprompt
    exit 1
}
quit -noprompt
