#!/bin/bash
# The block flow: a netlist using newswing cells beside sky130_fd_sc_hd,
# through place and route, merged GDS, the kit's KLayout deck, Magic
# extraction + netgen LVS and the rail check.  blocks/README.md explains it.
#
#   blocks/flow/block.sh BLOCK_CFG [STEP...]     default: all steps
#
# BLOCK_CFG is a block's shell fragment (e.g. blocks/dense/block.cfg) that
# sets NWB_NAME, NWB_TOP and defaults for the parameters below, and defines
#   nwb_netlist OUT.v     writes the block netlist (Verilog, V_REF connected)
# Parameters (environment; the cfg gives defaults with ${VAR:=default}):
#   NWB_OUT               output folder (default $NW_BUILD/blocks/$NWB_NAME)
#   NWB_SEED              netlist seed (if the block's netlist uses one)
#   NWB_UTIL              core utilization % (70)       NWB_DENSITY  placement density
#   NWB_PAD               placement padding, sites (0)  NWB_ASPECT   core aspect ratio (1)
#   NWB_PDN_PITCH         met4 strap pitch, um (13.8)   NWB_PDN_OFFSET strap offset, um (6.9)
#   NWB_THREADS           OpenROAD / KLayout threads (2)
#   NWB_VREF_PORTS        1 = V_REF may come from a block input port
#   NWB_KEEP_DBL_ROWS     1 = damage: double rows kept during tapcell/pdngen
#   NWB_STOP_AFTER        place = pnr stops after placement (DEF only)
#   NWB_VERILOG           the netlist LVS compares with (default $top.routed.v)
#   NWB_NETMAP            DEF supply nets by cell pin for the rail check
#                         (e.g. VDD=VPWR,VSS=VGND for ORFS results)
# Steps (each reads what the earlier ones left in NWB_OUT):
#   views    make views + schematics in $NW_BUILD (skip under make: it has them)
#   netlist  nwb_netlist -> $top.v
#   vref     blocks/flow/vrefload.tcl on $top.v: one generator per V_REF net,
#            within its stated load
#   pnr      OpenROAD blocks/flow/pnr.tcl -> $top.def, $top.routed.v, 0 DRT violations
#   gds      def2stream.py (klayout -zz) -> $top.gds, every cell found; the
#            block's pins copied onto their drawing layers (pins_to_drawing.py)
#   drc      kit deck sky130A_mr.drc (feol, beol, offgrid) -> $top.lyrdb, 0 items
#   lvs      Magic extraction of $top.gds, netgen vs $top.routed.v + schematics + hd SPICE
#   rails    blocks/flow/railcheck.tcl on $top.def, 0 errors
#   survive  every newswing instance of $top.v in $top.routed.v, same master
#            and V_REF net (blocks/flow/survive.tcl)
# One PASS/FAIL line per step with wall and CPU seconds (also in
# $NWB_OUT/steps.txt); exits 1 if a check fails, 2 on bad usage or when a
# step could not run (missing tool or input).
set -u
flow=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow/../.." && pwd)
[ $# -ge 1 ] || { echo "usage: block.sh BLOCK_CFG [STEP...]" >&2; exit 2; }
cfg=$1; shift
[ -f "$cfg" ] || { echo "block: no block config $cfg" >&2; exit 2; }
export NW_ROOT=${NW_ROOT:-$root}
export NW_BUILD=${NW_BUILD:-$root/build}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_WAIT_POLICY=PASSIVE OMP_NUM_THREADS=${OMP_NUM_THREADS:-1}
NWB_DIR=$(cd "$(dirname "$cfg")" && pwd)
unset NWB_TOP
. "$cfg"
: "${NWB_NAME:?$cfg sets no NWB_NAME}" "${NWB_TOP:?$cfg sets no NWB_TOP}"
declare -F nwb_netlist >/dev/null || { echo "block: $cfg defines no nwb_netlist" >&2; exit 2; }
export NWB_NAME NWB_TOP NWB_DIR
export NWB_OUT=${NWB_OUT:-$NW_BUILD/blocks/$NWB_NAME}
export NWB_UTIL=${NWB_UTIL:-70} NWB_PAD=${NWB_PAD:-0} NWB_PDN_PITCH=${NWB_PDN_PITCH:-13.8}
export NWB_PDN_OFFSET=${NWB_PDN_OFFSET:-6.9} NWB_THREADS=${NWB_THREADS:-2}
export NWB_DENSITY=${NWB_DENSITY:-} NWB_ASPECT=${NWB_ASPECT:-} NWB_KEEP_DBL_ROWS=${NWB_KEEP_DBL_ROWS:-0}
top=$NWB_TOP out=$NWB_OUT
pdk=$PDK_ROOT/sky130A
plat=$FLOW_HOME/platforms/sky130hd
hdtlef=$plat/lef/sky130_fd_sc_hd.tlef
mkdir -p "$out"

# the library: cells/*.tcl except cells/build.tcl
cells=$(for f in "$NW_ROOT"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || echo "$b"; done | sort | tr '\n' ' ')
export NWB_CELLS="$cells"

need_tool() { command -v "$1" >/dev/null 2>&1 || { echo "block: missing tool: $1 (install it or put it on PATH)" >&2; return 2; }; }
need_file() { [ -e "$1" ] || { echo "block: missing file: $1${2:+ ($2)}" >&2; return 2; }; }
nw_lefs() { local l="$NW_ROOT/lef/newswing.tlef" c; for c in $cells; do l="$l $NW_BUILD/lef/$c.lef"; done; echo "$l"; }

step_views() {
  need_tool make && need_tool magic || return 2
  make -k -C "$NW_ROOT" B="$NW_BUILD" views $(for c in $cells; do echo "$NW_BUILD/sch/$c.spice"; done) || return 1
}

need_views() {
  local c
  for c in $cells; do
    need_file "$NW_BUILD/lef/$c.lef" "run the views step" && need_file "$NW_BUILD/gds/$c.gds" && \
      need_file "$NW_BUILD/sch/$c.spice" || return 2
  done
}

step_netlist() {
  need_tool tclsh && need_views || return 2
  rm -f "$out/$top.v"
  nwb_netlist "$out/$top.v" || return 1
  need_file "$out/$top.v" || return 1
}

step_vref() {
  need_tool tclsh && need_file "$out/$top.v" "run the netlist step" || return 2
  tclsh "$flow/vrefload.tcl" $([ "${NWB_VREF_PORTS:-0}" = 1 ] && echo -port-driver) "$out/$top.v"
}

step_pnr() {
  need_tool openroad && need_views || return 2
  need_file "$out/$top.v" "run the netlist step" && need_file "$plat/lef/sky130_fd_sc_hd_merged.lef" "FLOW_HOME=$FLOW_HOME" || return 2
  rm -f "$out/$top.def" "$out/$top.routed.v" "$out/$top.pnr.txt"
  openroad -exit -no_init -threads "$NWB_THREADS" "$flow/pnr.tcl" || return 1
  need_file "$out/$top.def" || return 1
  [ "${NWB_STOP_AFTER:-}" = place ] || need_file "$out/$top.routed.v" || return 1
}

step_gds() {
  need_tool klayout && need_tool tclsh || return 2
  need_file "$out/$top.def" "run the pnr step" && need_file "$plat/sky130hd.lyt" && \
    need_file "$plat/gds/sky130_fd_sc_hd.gds" && need_file "$FLOW_HOME/util/def2stream.py" || return 2
  local gds="$plat/gds/sky130_fd_sc_hd.gds" c
  for c in $cells; do gds="$gds $NW_BUILD/gds/$c.gds"; done
  # the platform's KLayout tech, with our LEFs instead of its merged.lef
  tclsh "$flow/lyt.tcl" "$plat/sky130hd.lyt" "$out/$top.lyt" $hdtlef $(nw_lefs) "$plat/lef/sky130_fd_sc_hd_merged.lef" || return 1
  rm -f "$out/$top.gds"
  klayout -zz -rd design_name="$top" -rd in_def="$out/$top.def" -rd in_files="$gds" \
    -rd seal_file="" -rd out_file="$out/$top.gds" -rd tech_file="$out/$top.lyt" -rd layer_map="" \
    -r "$FLOW_HOME/util/def2stream.py" > "$out/def2stream.log" 2>&1
  local rc=$?
  cat "$out/def2stream.log"
  [ $rc -eq 0 ] || { echo "block: def2stream.py reported errors" >&2; return 1; }
  # KLayout makes an empty dummy for a macro missing from the LEFs: a failure
  if grep -E "Macro not found|\[ERROR\]|creating dummy" "$out/def2stream.log" >&2; then return 1; fi
  need_file "$out/$top.gds" || return 1
  # the block's pins are metal too: onto the drawing layers the DRC reads
  klayout -zz -rd gds="$out/$top.gds" -r "$flow/pins_to_drawing.py" || { echo "block: pins_to_drawing.py failed" >&2; return 1; }
}

step_drc() {
  need_tool klayout && need_tool python3 || return 2
  local deck=$pdk/libs.tech/klayout/drc/sky130A_mr.drc rpt=$out/$top.lyrdb
  need_file "$deck" && need_file "$out/$top.gds" "run the gds step" || return 2
  rm -f "$rpt"
  klayout -b -r "$deck" -rd input="$out/$top.gds" -rd top_cell="$top" -rd report="$rpt" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr="$NWB_THREADS" || return 1
  python3 "$flow/drc_count.py" "$rpt" "$out/$top.drc.txt"
  local rc=$?
  # which newswing cells the items touch
  if [ $rc -eq 1 ] && [ -f "$out/$top.def" ]; then
    python3 "$flow/drc_where.py" "$rpt" "$out/$top.def" "$plat/lef/sky130_fd_sc_hd_merged.lef" $(nw_lefs | cut -d' ' -f2-) > "$out/drc_where.txt" 2>&1
    echo "$(tail -1 "$out/drc_where.txt") (list: $out/drc_where.txt)"
  fi
  return $rc
}

step_lvs() {
  need_tool magic && need_tool netgen || return 2
  need_file "$out/$top.gds" "run the gds step" && need_file "$out/$top.routed.v" "run the pnr step" && \
    need_file "$pdk/libs.tech/netgen/sky130A_setup.tcl" && \
    need_file "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" && need_views || return 2
  rm -f "$out/$top.ext.spice" "$out/$top.lvs.rpt"
  local t0=$SECONDS
  magic -dnull -noconsole -rcfile "$pdk/libs.tech/magic/sky130A.magicrc" "$flow/extract.tcl" </dev/null > "$out/extract.log" 2>&1
  local rc=$?
  echo "lvs: Magic extraction $((SECONDS - t0)) s (log $out/extract.log)"
  [ $rc -eq 0 ] && need_file "$out/$top.ext.spice" || { tail -5 "$out/extract.log"; return 1; }
  t0=$SECONDS
  netgen -batch source "$flow/lvs.tcl" </dev/null > "$out/netgen.log" 2>&1 || { tail -5 "$out/netgen.log"; return 1; }
  echo "lvs: netgen $((SECONDS - t0)) s"
  "$flow/lvs_verdict.sh" "$out/$top.lvs.rpt"
  local rc=$?
  # where PDN via stacks land on cell met2/met3 (the shorts only LVS sees)
  if [ $rc -ne 0 ] && [ -f "$out/$top.def" ]; then
    python3 "$flow/pdn_hits.py" "$out/$top.def" $(nw_lefs | cut -d' ' -f2-) > "$out/pdn_hits.txt" 2>&1
    echo "lvs: $(tail -1 "$out/pdn_hits.txt") (list: $out/pdn_hits.txt)"
  fi
  return $rc
}

step_rails() {
  need_tool tclsh || return 2
  need_file "$out/$top.def" "run the pnr step" && need_file "$hdtlef" || return 2
  tclsh "$flow/railcheck.tcl" ${NWB_NETMAP:+-map "$NWB_NETMAP"} "$out/$top.def" "$hdtlef" $(nw_lefs) > "$out/rails.txt"
  local rc=$?
  grep -v "^railcheck: ok" "$out/rails.txt"
  return $rc
}

step_survive() {
  need_tool tclsh && need_file "$out/$top.v" "run the netlist step" && need_file "$out/$top.routed.v" "run the pnr step" || return 2
  tclsh "$flow/survive.tcl" "$out/$top.v" "$out/$top.routed.v"
}

all="netlist vref pnr gds drc lvs rails survive"
steps=${*:-$all}
for s in $steps; do
  case " views $all " in *" $s "*) ;; *) echo "block: unknown step '$s' (steps: views $all)" >&2; exit 2;; esac
done
fails=0; stop=""; couldnt=0
for s in $steps; do
  if [ -n "$stop" ]; then printf "%s %-8s FAIL  (not run: step %s failed)\n" "$NWB_NAME" "$s" "$stop"; fails=$((fails+1)); continue; fi
  t0=$(date +%s%N)
  read -r _ _ cu0 cs0 < <(cat /proc/$$/stat | awk '{print $1,$2,$16,$17}')
  ( cd "$out" && step_$s ) > "$out/$s.log" 2>&1
  rc=$?
  read -r _ _ cu1 cs1 < <(cat /proc/$$/stat | awk '{print $1,$2,$16,$17}')
  cpu=$(awk -v a=$((cu1 + cs1 - cu0 - cs0)) -v hz="$(getconf CLK_TCK)" 'BEGIN{printf "%.1f", a/hz}')
  ms=$(( ($(date +%s%N) - t0) / 1000000 )); t=$((ms / 1000)).$(( (ms % 1000) / 100 ))
  if [ $rc -eq 0 ]; then res=PASS; else res=FAIL; fails=$((fails+1)); fi
  printf "%s %s %s %s\n" "$s" "$res" "$t" "$cpu" >> "$out/steps.txt"
  printf "%s %-8s %s  %6ss wall %7ss cpu\n" "$NWB_NAME" "$s" "$res" "$t" "$cpu"
  if [ $res = FAIL ]; then
    echo "    (log $out/$s.log)"
    grep -hE "FAIL|ERROR|^drc:|^lvs:|^railcheck: ERROR|^vrefload: ERROR|^block" "$out/$s.log" | head -12 | sed 's/^/    /'
    case $s in netlist|pnr|gds) stop=$s ;; esac
    [ $rc -eq 2 ] && { stop=$s; couldnt=1; }
  fi
done
[ $fails -eq 0 ] && exit 0
# 2: a step could not run (missing input or tool); 1: a check failed
[ $couldnt -eq 1 ] && exit 2
exit 1
