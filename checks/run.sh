#!/bin/bash
# Run one sign-off check on one cell; exit 0 = pass, 1 = fail, 2 = cannot run.
#   checks/run.sh drc_magic|drc_klayout|lvs|sim|vref_dc|lefchk|lef_committed CELL [CORNER]
# Environment: NW_ROOT, NW_BUILD, PDK_ROOT, PDK (set by the Makefile).
set -u
check=$1; cell=$2; corner=${3:-}
B=$NW_BUILD
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
case $check in
  drc_magic)
    rm -f "$B/drc/$cell.magic.rpt"
    CELL=$cell $MAGIC "$NW_ROOT/checks/drc_magic.tcl" > "$B/log/$cell.drc_magic.log" 2>&1
    rc=$?
    [ -f "$B/drc/$cell.magic.rpt" ] || { echo "newswing: Magic DRC of $cell wrote no report (see $B/log/$cell.drc_magic.log)"; exit 1; }
    cat "$B/drc/$cell.magic.rpt"
    grep -q "^total 0$" "$B/drc/$cell.magic.rpt" && [ $rc -eq 0 ] ;;
  drc_klayout)
    [ -f "$B/drc/${cell}__tapped.gds" ] || { echo "newswing: no $B/drc/${cell}__tapped.gds"; exit 2; }
    "$NW_ROOT/checks/drc_klayout.sh" "$B/drc/${cell}__tapped.gds" "${cell}__tapped" "$B/drc/$cell.klayout.lyrdb"
    rc=$?; cat "$B/drc/$cell.klayout.txt" 2>/dev/null; exit $rc ;;
  lvs)
    mkdir -p "$B/lvs"
    "$NW_ROOT/checks/lvs.sh" "$B/ext/$cell.lvs.spice" "$B/sch/$cell.spice" "$cell" "$B/lvs/$cell.rpt" ;;
  sim)
    tclsh "$NW_ROOT/checks/sim.tcl" "$cell" "$corner" 0 ;;
  vref_dc)
    tclsh "$NW_ROOT/checks/vref.tcl" "$cell" ;;
  lefchk)
    tclsh "$NW_ROOT/checks/lefchk.tcl" "$cell" ;;
  lef_committed)
    [ -f "$NW_ROOT/lef/$cell.lef" ] || { echo "newswing: lef/$cell.lef is not committed"; exit 1; }
    diff -u "$NW_ROOT/lef/$cell.lef" "$B/lef/$cell.lef" && echo "lef/$cell.lef equals the regenerated LEF" ;;
  *) echo "newswing: unknown check '$check'"; exit 2 ;;
esac
