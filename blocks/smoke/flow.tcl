# Smoke block: place and route every newswing cell beside sky130_fd_sc_hd.
#
#   OMP_WAIT_POLICY=PASSIVE openroad -exit -no_init -threads 2 blocks/smoke/flow.tcl
#
# Reads build/smoke/smoke.v (blocks/smoke/netlist.tcl), the sky130hd platform
# of OpenROAD-flow-scripts in place ($FLOW_HOME/platforms/sky130hd: tech LEF,
# merged cell LEF, make_tracks.tcl), lef/newswing.tlef (SITE nw_dbl) and
# build/lef/*.lef.  Writes into build/smoke/: smoke.def, smoke.odb,
# smoke.routed.v (with power, taps and fill), smoke.pins (block pins) and
# flow reports.  Exits non-zero on any failure (0 DRT violations required).
#
# Double rows: initialize_floorplan -additional_sites nw_dbl makes double
# rows on the hd row pairs whose rails read VGND-VPWR-VGND.  Those rows are
# hidden (destroyed and recreated) while tapcell and pdngen run, because
# pdngen's followpins would also follow them and lay VPWR on every second
# VGND rail (tool-pitfalls.md), and tapcell must only fill hd rows.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set out   [expr {[info exists ::env(SMOKE_OUT)] ? $::env(SMOKE_OUT) : "$root/build/smoke"}]
if {![info exists ::env(FLOW_HOME)]} { puts stderr "smoke flow: FLOW_HOME is not set"; exit 2 }
set P     $::env(FLOW_HOME)/platforms/sky130hd
set top   smoke
set hd    sky130_fd_sc_hd
set tap   ${hd}__tapvpwrvgnd_1
set fills [list ${hd}__fill_8 ${hd}__fill_4 ${hd}__fill_2 ${hd}__fill_1]

proc fail {msg} { puts stderr "smoke flow: FAIL: $msg"; exit 1 }
proc need {f} { if {![file exists $f]} { fail "missing input $f" } }

foreach f [list $P/lef/${hd}.tlef $P/lef/${hd}_merged.lef $P/make_tracks.tcl \
               $root/lef/newswing.tlef $out/$top.v] { need $f }
# the library = cells/*.tcl except cells/build.tcl
set nwlefs {}
foreach f [lsort [glob -nocomplain $root/cells/*.tcl]] {
    set c [file rootname [file tail $f]]
    if {$c eq "build"} continue
    need $root/build/lef/$c.lef
    lappend nwlefs $root/build/lef/$c.lef
}
if {![llength $nwlefs]} { fail "no cells in $root/cells" }

# ---------------------------------------------------------------- read
read_lef $P/lef/${hd}.tlef
read_lef $root/lef/newswing.tlef
read_lef $P/lef/${hd}_merged.lef
foreach f $nwlefs { read_lef $f }
read_verilog $out/$top.v
link_design $top
set block [ord::get_db_block]
set db    [ord::get_db]

# newswing masters = those on SITE nw_dbl
set nwmasters {}
foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
        set s [$m getSite]
        if {$s ne "NULL" && [$s getName] eq "nw_dbl"} { lappend nwmasters [$m getName] }
    }
}
set nwinsts {}
foreach i [$block getInsts] {
    if {[[$i getMaster] getName] in $nwmasters} { lappend nwinsts [$i getName] }
}
puts "smoke flow: newswing instances: $nwinsts"
if {![llength $nwinsts]} { fail "no newswing instance in the netlist" }

# ---------------------------------------------------------------- floorplan
# the core grows with the library (utilization); margins for the block pins
set util [expr {[info exists ::env(SMOKE_UTIL)] ? $::env(SMOKE_UTIL) : 25}]
initialize_floorplan -utilization $util -aspect_ratio 0.8 -core_space {5.44 5.44 5.52 5.52} \
    -site unithd -additional_sites nw_dbl
source $P/make_tracks.tcl

# hide the double rows: remember them, destroy them
proc hide_dbl_rows {block} {
    set saved {}
    foreach r [$block getRows] {
        if {[[$r getSite] getName] ne "nw_dbl"} continue
        lappend saved [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] \
                           [$r getDirection] [$r getSiteCount] [$r getSpacing]]
        odb::dbRow_destroy $r
    }
    return $saved
}
proc restore_rows {block saved} {
    foreach s $saved {
        lassign $s name site x y orient dir n sp
        odb::dbRow_create $block $name $site $x $y $orient $dir $n $sp
    }
}
# SMOKE_KEEP_DBL_ROWS=1 is a damage hook for the rail check's own test: it
# leaves the double rows in place during tapcell/pdngen (the known trap).
if {[info exists ::env(SMOKE_KEEP_DBL_ROWS)] && $::env(SMOKE_KEEP_DBL_ROWS)} {
    puts "smoke flow: DAMAGE: double rows kept during tapcell and pdngen"
    set dbl {}
    foreach r [$block getRows] { if {[[$r getSite] getName] eq "nw_dbl"} { lappend dbl $r } }
    set keep 1
} else {
    set dbl [hide_dbl_rows $block]
    set keep 0
}
if {![llength $dbl]} { fail "initialize_floorplan made no nw_dbl rows" }
puts "smoke flow: [llength $dbl] double rows"

# ---------------------------------------------------------------- taps
tapcell -distance 14 -tapcell_master $tap

# ---------------------------------------------------------------- pdn
# the extra supplies (V_REF, VPWRA) are signal nets routed to block pins
foreach n {V_REF VPWRA} {
    set net [$block findNet $n]
    if {$net ne "NULL"} { $net setSigType SIGNAL }
}
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

if {!$keep} { restore_rows $block $dbl }

# ---------------------------------------------------------------- pins, place
place_pins -hor_layers met3 -ver_layers met2
set_placement_padding -global -left 1 -right 1
global_placement -density 0.5 -skip_initial_place
detailed_placement
check_placement -verbose
filler_placement $fills
check_placement -verbose
global_connect
# every instance's supply pins reach the grid (errors out otherwise)
check_power_grid -net VPWR
check_power_grid -net VGND

# ---------------------------------------------------------------- route
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2
global_route -verbose
detailed_route -output_drc $out/$top.drt.rpt -droute_end_iter 64 -verbose 0
set drt_count [detailed_route_num_drvs]
puts "smoke flow: detailed route violations: $drt_count"

# ---------------------------------------------------------------- outputs
write_db  $out/$top.odb
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.routed.v

set fh [open $out/$top.pins w]
foreach bt [$block getBTerms] { puts $fh "[$bt getName] [[$bt getNet] getSigType]" }
close $fh

if {$drt_count != 0} { fail "$drt_count detailed-route violations (see $out/$top.drt.rpt)" }
puts "smoke flow: done"
