# Magic DRC, drc(full) style, of a block's merged GDS (the kit's KLayout deck
# runs in the block flow's drc step).
#   NWB_OUT=... NWB_TOP=... magic -dnull -noconsole -rcfile ... blocks/braun/drc_magic.tcl
# Writes $NWB_OUT/$NWB_TOP.magic.rpt; exits 1 when there are errors.
source $env(NW_ROOT)/checks/lib.tcl
chk::run {
    set out [chk::env NWB_OUT]; set top [chk::env NWB_TOP]
    gds readonly true; gds read $out/$top.gds
    load $top -silent
    set n [chk::magic_drc $out/$top.magic.rpt]
    puts "magic drc $top: $n errors"
    if {$n > 0} { puts stderr "newswing: Magic DRC: $n errors in $top (see $out/$top.magic.rpt)"; exit 1 }
}
