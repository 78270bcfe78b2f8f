#!/bin/bash
# Prepare the damaged copy of CELL for CASE in build/damaged/CASE/ (a build
# folder of its own: mag, gds/lef if needed, ext, sch, models).
#   tests/damage.sh CASE CELL mag|lef
set -eu
case_=$1; cell=$2; kind=$3
D=$NW_BUILD/damaged/$case_
rm -rf "$D"; mkdir -p "$D/sch" "$D/log" "$D/ext" "$D/lef" "$D/gds" "$D/mag"
cp "$NW_BUILD/sch/$cell.spice" "$D/sch/"
ln -s "$NW_BUILD/models" "$D/models"
# the corners' reduced-swing levels the simulation checks read: linked even
# before they exist (a clean parallel build makes this copy first); the
# simulation checks of a damaged copy depend on the levels they read
ln -s "$NW_BUILD/levels" "$D/levels"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
if [ "$kind" = mag ]; then
  CASE=$case_ CELL=$cell DAMAGED=$D $MAGIC "$NW_ROOT/tests/cases/apply.tcl" > "$D/log/damage.log" 2>&1 \
    || { grep newswing "$D/log/damage.log" >&2; exit 2; }
  [ -f "$D/mag/$cell.mag" ] || { echo "newswing: damage $case_ wrote no layout" >&2; exit 2; }
  CELL=$cell NW_BUILD=$D $MAGIC "$NW_ROOT/checks/extract.tcl" > "$D/log/extract.log" 2>&1 || exit 2
else
  cp "$NW_BUILD/mag/$cell.mag" "$D/mag/"; cp "$NW_BUILD/gds/$cell.gds" "$D/gds/"
  tclsh "$NW_ROOT/tests/cases/$case_.tcl" "$NW_BUILD/lef/$cell.lef" "$D/lef/$cell.lef" || exit 2
fi
