#!/bin/bash
# V_REF one way in every tool: each reads a block netlist and must see every
# V_REF connection it has (V_REF is a signal pin: LEF USE SIGNAL, a Verilog
# port, an ordinary Liberty input/output pin).
#   blocks/flow/vref_read.sh NETLIST.v TOP LIB [OUTDIR]
#   - Yosys, read_liberty -lib LIB + the hd Liberty: hierarchy -check
#   - Yosys, our Verilog models (verilog/*.v): hierarchy -check
#   - OpenSTA, hd + LIB: as many V_REF pins linked as the netlist connects
#   - OpenROAD, LEFs: as many V_REF pins connected as the netlist connects
#   (netgen reads the routed netlist in the block's lvs step, where the V_REF
#   nets must match the extracted ones)
# Exits 1 if a tool rejects the netlist or loses a V_REF connection, 2 on bad input.
set -u
[ $# -ge 3 ] || { echo "usage: vref_read.sh NETLIST.v TOP LIB [OUTDIR]" >&2; exit 2; }
v=$1 top=$2 lib=$3 out=${4:-$(dirname "$1")}
root=${NW_ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
build=${NW_BUILD:-$root/build}
plat=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd
hdlib=$plat/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
for f in "$v" "$lib" "$hdlib"; do [ -f "$f" ] || { echo "vref_read: missing $f" >&2; exit 2; }; done
for t in yosys sta openroad; do command -v $t >/dev/null || { echo "vref_read: missing tool $t" >&2; exit 2; }; done
mkdir -p "$out"
# V_REF connections in the netlist itself
want=$(grep -o "\.V_REF *( *[^ )]" "$v" | wc -l)
[ "$want" -gt 0 ] || { echo "vref_read: $v connects no V_REF pin" >&2; exit 2; }
echo "vref_read: $v connects $want V_REF pins"
bad=0
models=$(for f in "$root"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || echo "$root/verilog/$b.v"; done | tr "\n" " ")

if yosys -q -l "$out/vref_yosys_lib.log" -p "read_liberty -lib $hdlib; read_liberty -lib $lib; read_verilog $v; hierarchy -check -top $top" >/dev/null 2>&1; then
  echo "vref_read: ok   Yosys read_liberty -lib $(basename "$lib")"
else
  echo "vref_read: FAIL Yosys read_liberty -lib $(basename "$lib"): $(grep -m1 ERROR "$out/vref_yosys_lib.log")"; bad=1
fi
if yosys -q -l "$out/vref_yosys_models.log" -p "read_liberty -lib $hdlib; read_verilog $models; read_verilog $v; hierarchy -check -top $top" >/dev/null 2>&1; then
  echo "vref_read: ok   Yosys read_verilog verilog/*.v"
else
  echo "vref_read: FAIL Yosys read_verilog verilog/*.v: $(grep -m1 ERROR "$out/vref_yosys_models.log")"; bad=1
fi

cat > "$out/vref_sta.tcl" <<EOF
read_liberty $hdlib
read_liberty $lib
read_verilog $v
link_design $top
puts "VREF_PINS [llength [get_pins -hierarchical */V_REF]]"
EOF
n=$(sta -no_init -exit "$out/vref_sta.tcl" 2>&1 | tee "$out/vref_sta.log" | sed -n 's/^VREF_PINS //p')
if [ "${n:-0}" = "$want" ]; then echo "vref_read: ok   OpenSTA links $n V_REF pins"
else echo "vref_read: FAIL OpenSTA links ${n:-0} of $want V_REF pins (a pg_pin V_REF is dropped without an error)"; bad=1; fi

lefs="$root/lef/newswing.tlef"
for f in "$root"/cells/*.tcl; do b=$(basename "$f" .tcl); [ "$b" = build ] || lefs="$lefs $build/lef/$b.lef"; done
cat > "$out/vref_odb.tcl" <<EOF
read_lef $plat/lef/sky130_fd_sc_hd.tlef
read_lef $plat/lef/sky130_fd_sc_hd_merged.lef
foreach f {$lefs} { read_lef \$f }
read_verilog $v
link_design $top
set n 0
foreach i [[ord::get_db_block] getInsts] {
    set it [\$i findITerm V_REF]
    if {\$it ne "NULL" && [\$it getNet] ne "NULL"} { incr n }
}
puts "VREF_PINS \$n"
EOF
n=$(openroad -no_init -exit "$out/vref_odb.tcl" 2>&1 | tee "$out/vref_odb.log" | sed -n 's/^VREF_PINS //p')
if [ "${n:-0}" = "$want" ]; then echo "vref_read: ok   OpenROAD connects $n V_REF pins"
else echo "vref_read: FAIL OpenROAD connects ${n:-0} of $want V_REF pins"; bad=1; fi
exit $bad
