# Magic extraction of the merged smoke GDS (devices only, for netgen LVS).
#   SMOKE_OUT=build/smoke magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/smoke/extract.tcl
# Reads $SMOKE_OUT/smoke.gds, writes $SMOKE_OUT/smoke.ext.spice (ext files in $SMOKE_OUT/ext).
set out $env(SMOKE_OUT)
if {[catch {
    file mkdir $out/ext
    cd $out/ext
    gds readonly true
    gds read $out/smoke.gds
    load smoke -silent
    select top cell
    extract path $out/ext
    extract all
    ext2spice lvs
    ext2spice -p $out/ext -o $out/smoke.ext.spice
} err]} {
    puts stderr "smoke extract: FAIL: $err"
    quit -noprompt
    exit 1
}
quit -noprompt
