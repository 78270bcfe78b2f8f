# Block flow, OpenROAD part: floorplan with double rows, hd taps, PDN (double
# rows hidden), V_REF/VPWRA as signal nets, dont_touch, place, route.
#
#   openroad -exit -no_init -threads N blocks/flow/pnr.tcl     (blocks/flow/block.sh runs it)
#
# Environment (block.sh sets it from the block's block.cfg):
#   NW_ROOT, NW_BUILD     project root, build tree (LEFs from $NW_BUILD/lef)
#   FLOW_HOME             OpenROAD-flow-scripts flow/ (sky130hd platform)
#   NWB_TOP, NWB_OUT      top module; output folder (reads $NWB_OUT/$NWB_TOP.v)
#   NWB_UTIL              core utilization in % (default 70)
#   NWB_DENSITY           global placement target density (default: the utilization)
#   NWB_PAD               placement padding in sites, each side (default 0)
#   NWB_PDN_PITCH/OFFSET  met4 strap pitch and offset in um (default 13.8 / 6.9)
#   NWB_ASPECT            core aspect ratio (default 1.0)
#   NWB_KEEP_DBL_ROWS     1 = damage: double rows kept during tapcell/pdngen
#   NWB_STOP_AFTER        place = write the placed DEF and stop (no routing)
# Writes $NWB_OUT/: $top.def, $top.odb, $top.routed.v (power, taps, fill),
# $top.drt.rpt, $top.pnr.txt (figures).  Exits 1 on any failure (0 DRT
# violations, clean check_placement and check_power_grid required).
set root $::env(NW_ROOT)
source $root/blocks/flow/nw_openroad.tcl
proc envd {n d} { expr {[info exists ::env($n)] && $::env($n) ne "" ? $::env($n) : $d} }
proc fail {msg} { puts stderr "block pnr: FAIL: $msg"; exit 1 }
proc need {f} { if {![file exists $f]} { fail "missing input $f" } }
proc tick {what} {
    global t0 times
    set t [clock milliseconds]
    lappend times $what [format %.1f [expr {($t - $t0) / 1000.0}]]
    set t0 $t
}
set t0 [clock milliseconds]; set times {}

set build  $::env(NW_BUILD)
set top    $::env(NWB_TOP)
set out    $::env(NWB_OUT)
set util   [envd NWB_UTIL 70]
set dens   [envd NWB_DENSITY [format %.2f [expr {min(0.95, $util / 100.0)}]]]
set pad    [envd NWB_PAD 0]
set pitch  [envd NWB_PDN_PITCH 13.8]
set offset [envd NWB_PDN_OFFSET 6.9]
set aspect [envd NWB_ASPECT 1.0]
set keep   [envd NWB_KEEP_DBL_ROWS 0]
set P      $::env(FLOW_HOME)/platforms/sky130hd
set hd     sky130_fd_sc_hd
foreach f [list $P/lef/${hd}.tlef $P/lef/${hd}_merged.lef $P/make_tracks.tcl $root/lef/newswing.tlef $out/$top.v] { need $f }
set nwlefs {}
foreach f [lsort [glob -nocomplain $root/cells/*.tcl]] {
    set c [file rootname [file tail $f]]
    if {$c eq "build"} continue
    need $build/lef/$c.lef
    lappend nwlefs $build/lef/$c.lef
}

# ---------------------------------------------------------------- read
read_lef $P/lef/${hd}.tlef
read_lef $root/lef/newswing.tlef
read_lef $P/lef/${hd}_merged.lef
foreach f $nwlefs { read_lef $f }
read_verilog $out/$top.v
link_design $top
set block [ord::get_db_block]
set nwi [llength [nw::insts]]
set ninst [llength [$block getInsts]]
if {!$nwi} { puts "block pnr: note: no newswing instance in $out/$top.v (an hd-only block)" }
puts "block pnr: $ninst instances, $nwi newswing"
# supplies before dont_touch: global_connect skips dont_touch instances
nw::supply_signal_nets
nw::connect_supplies VPWR VGND
nw::dont_touch
tick read

# ---------------------------------------------------------------- floorplan
initialize_floorplan -utilization $util -aspect_ratio $aspect -core_space {5.44 5.44 5.52 5.52} \
    -site unithd -additional_sites nw_dbl
source $P/make_tracks.tcl
set ndbl 0
foreach r [$block getRows] { if {[[$r getSite] getName] eq "nw_dbl"} { incr ndbl } }
if {!$ndbl} { fail "initialize_floorplan made no nw_dbl rows" }

# taps and the grid with the double rows hidden
nw::hidden {
    tapcell -distance 14 -tapcell_master ${hd}__tapvpwrvgnd_1
    nw::pdn $pitch $offset
} $keep
tick floorplan+pdn

# ---------------------------------------------------------------- place
place_pins -hor_layers met3 -ver_layers met2
if {$pad > 0} { set_placement_padding -global -left $pad -right $pad }
global_placement -density $dens -skip_initial_place
detailed_placement
check_placement -verbose
filler_placement [list ${hd}__fill_8 ${hd}__fill_4 ${hd}__fill_2 ${hd}__fill_1]
check_placement -verbose
# the fill cells' supplies (newswing instances are dont_touch and already connected)
suppress_message ODB 383
global_connect
unsuppress_message ODB 383
check_power_grid -net VPWR
check_power_grid -net VGND
write_db $out/$top.place.odb
tick place
if {[envd NWB_STOP_AFTER ""] eq "place"} {
    write_def $out/$top.def
    puts "block pnr: stopped after placement (NWB_STOP_AFTER=place): $out/$top.def"
    exit 0
}

# ---------------------------------------------------------------- route
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -verbose
tick global_route
detailed_route -output_drc $out/$top.drt.rpt -droute_end_iter 64 -verbose 1
set drt [detailed_route_num_drvs]
tick detailed_route

# ---------------------------------------------------------------- outputs
write_db  $out/$top.odb
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.routed.v

# figures: instances (logic, taps, fill), core area, utilization of the core
set core [$block getCoreArea]
set dbu  [$block getDbUnitsPerMicron]
set carea [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set logic 0; set taps 0; set fill 0; set area 0.0; set nwarea 0.0
foreach i [$block getInsts] {
    set m [$i getMaster]; set mn [$m getName]
    if {[string match ${hd}__fill_* $mn]} { incr fill; continue }
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    if {[string match ${hd}__tap* $mn]} { incr taps } else { incr logic }
    set area [expr {$area + $a}]
}
set fh [open $out/$top.pnr.txt w]
puts $fh "instances $logic"
puts $fh "newswing $nwi"
puts $fh "taps $taps"
puts $fh "fill $fill"
puts $fh "core_um2 [format %.1f $carea]"
puts $fh "utilization [format %.1f [expr {100.0 * $area / $carea}]]"
puts $fh "double_rows $ndbl"
puts $fh "pdn_pitch $pitch"
puts $fh "pdn_offset $offset"
puts $fh "drt $drt"
foreach {k v} $times { puts $fh "time_$k $v" }
close $fh
puts "block pnr: [string map {\n ", "} [string trim [exec cat $out/$top.pnr.txt]]]"
if {$drt != 0} { fail "$drt detailed-route violations (see $out/$top.drt.rpt)" }
puts "block pnr: done"
