# Magic steps of a routed block beyond blocks/flow/block.sh, shared by the
# blocks' run.sh (blocks/braun, blocks/pg).  Source it; it reads root (the
# repository), out ($NWB_OUT), top ($NWB_TOP) and pdk ($PDK_ROOT/sky130A).
#   nwb_magic_run ARGS...  Magic in batch with the kit's rc file
#   nwb_drc CFG            the block flow's KLayout deck (block.sh CFG drc),
#                          then Magic drc(full) of the merged GDS
#                          (blocks/braun/drc_magic.tcl); 0 pass, 1 a deck
#                          found errors, 2 could not run
#   nwb_pex                Magic extraction with parasitics
#                          (blocks/braun/pex.tcl) -> $out/$top.pex.spice,
#                          log $out/pex.log; 0 done, 1 failed, 2 no GDS
nwb_magic_run() { magic -dnull -noconsole -rcfile "$pdk/libs.tech/magic/sky130A.magicrc" "$@" </dev/null; }
nwb_drc() {
  "$root/blocks/flow/block.sh" "$1" drc; local k=$?
  [ $k -eq 2 ] && return 2
  nwb_magic_run "$root/blocks/braun/drc_magic.tcl"; local m=$?
  [ $k -eq 0 ] && [ $m -eq 0 ] && return 0
  [ $m -eq 2 ] && return 2
  return 1
}
nwb_pex() {
  [ -e "$out/$top.gds" ] || { echo "missing $out/$top.gds (run the block flow)" >&2; return 2; }
  rm -f "$out/$top.pex.spice"
  nwb_magic_run "$root/blocks/braun/pex.tcl" > "$out/pex.log" 2>&1 || { tail -5 "$out/pex.log"; return 1; }
  [ -e "$out/$top.pex.spice" ] || { echo "missing $out/$top.pex.spice" >&2; return 1; }
}
