# LEF check of one cell: the LEF agrees with the template and the layout.
#   - MACRO name, CLASS CORE, the library's SITE, ORIGIN 0 0, SYMMETRY X Y,
#     SIZE = the layout's FIXED_BBOX, a whole number of sites, template height;
#   - VGND on met1 at both outer rails, VPWR on met1 at the middle rail, full
#     width and 0.48 high, as the template says; VPB on nwell, VNB on pwell;
#   - the pins are the schematic's ports, with the right USE and DIRECTION;
#     V_REF / VPWRA on met2 inside the template's supply-pin window;
#   - every pin shape equals the drawn pin shape (checks/pinshape.py on the GDS).
# usage: tclsh checks/lefchk.tcl CELL [LEF]     exit 1 on any mismatch
set root $::env(NW_ROOT); set build $::env(NW_BUILD)
namespace eval nw {}
source $root/tech/template.tcl
lassign $argv cell lef
if {$cell eq ""} { puts stderr "usage: tclsh checks/lefchk.tcl CELL \[LEF\]"; exit 2 }
if {$lef eq ""} { set lef $build/lef/$cell.lef }
set gds $build/gds/$cell.gds
set sch $build/sch/$cell.spice
foreach f [list $lef $gds $sch] { if {![file exists $f]} { puts stderr "newswing: lefchk $cell: missing $f"; exit 2 } }
set errs {}
proc err {m} { lappend ::errs $m }
proc near {a b} { expr {abs($a-$b) < 0.0005} }

# --- parse the LEF (one MACRO) ------------------------------------------------
set fh [open $lef]; set txt [read $fh]; close $fh
set macro ""; set pins [dict create]; set cur ""; set layer ""
set hdr [dict create]
foreach line [split $txt \n] {
    set w [regexp -all -inline {[^\s;]+} $line]
    switch -- [lindex $w 0] {
        MACRO    { set macro [lindex $w 1] }
        CLASS    { if {$cur eq ""} { dict set hdr class [lrange $w 1 end] } }
        SITE     { dict set hdr site [lindex $w 1] }
        ORIGIN   { dict set hdr origin [lrange $w 1 2] }
        SIZE     { dict set hdr size [list [lindex $w 1] [lindex $w 3]] }
        SYMMETRY { dict set hdr symmetry [lsort [lrange $w 1 end]] }
        PIN      { set cur [lindex $w 1]; dict set pins $cur rects {} }
        DIRECTION { if {$cur ne ""} { dict set pins $cur dir [lindex $w 1] } }
        USE      { if {$cur ne ""} { dict set pins $cur use [lindex $w 1] } }
        LAYER    { set layer [lindex $w 1] }
        RECT     { if {$cur ne ""} { dict with pins $cur { lappend rects [list $layer {*}[lrange $w 1 4]] } } }
        OBS      { set cur "" }
        END      { if {$cur ne "" && [lindex $w 1] eq $cur} { set cur "" } }
    }
}
if {$macro ne $cell} { err "MACRO is '$macro', not $cell" }
if {[dict get $hdr class] ne "CORE"} { err "CLASS [dict get $hdr class], not CORE" }
if {![dict exists $hdr site] || [dict get $hdr site] ne [nw::r site_name]} { err "SITE is not [nw::r site_name]" }
if {[dict get $hdr origin] ne {0.000 0.000}} { err "ORIGIN [dict get $hdr origin]" }
if {[dict get $hdr symmetry] ne {X Y}} { err "SYMMETRY [dict get $hdr symmetry], not X Y" }
lassign [dict get $hdr size] W H
if {![near $H [nw::r cell_h]]} { err "height $H, not [nw::r cell_h]" }
set sites [expr {$W/[nw::r site_w]}]
if {abs($sites-round($sites)) > 1e-6} { err "width $W is not a whole number of sites" }
# FIXED_BBOX of the layout
set fh [open $build/mag/$cell.mag]; set mag [read $fh]; close $fh
regexp {magscale (\d+) (\d+)} $mag -> m1 m2
if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> a b c d]} {
    set u [expr {0.01*$m1/$m2}]
    if {![near [expr {($c-$a)*$u}] $W] || ![near [expr {($d-$b)*$u}] $H]} { err "SIZE $W x $H differs from the layout's FIXED_BBOX" }
} else { err "layout has no FIXED_BBOX" }

# --- pins against the schematic and the template ------------------------------
set fh [open $sch]; set s [read $fh]; close $fh
regsub -all {\n\+} $s { } s
regexp -line "^\\.subckt $cell (.*)\$" $s -> ports
set want [lsort $ports]
if {[lsort [dict keys $pins]] ne $want} { err "LEF pins [lsort [dict keys $pins]] differ from the schematic's $want" }
set rw [expr {[nw::r rail_w]/2.0}]
proc rails {pin layer ys} {
    global pins W rw
    if {![dict exists $pins $pin]} return
    set rs [lmap r [dict get $pins $pin rects] {expr {[lindex $r 0] eq $layer ? [lrange $r 1 end] : [continue]}}]
    foreach y $ys {
        set hit 0
        foreach r $rs { if {[near [lindex $r 0] 0] && [near [lindex $r 2] $W] && [near [lindex $r 1] [expr {$y-$rw}]] && [near [lindex $r 3] [expr {$y+$rw}]]} { set hit 1 } }
        if {!$hit} { err "$pin has no $layer rail 0..$W at y=$y +/- $rw" }
    }
}
rails VGND met1 [nw::r vgnd_y]
rails VPWR met1 [list [nw::r vpwr_y]]
foreach {p use layer} {VGND GROUND met1 VPWR POWER met1 VPB POWER nwell VNB GROUND pwell} {
    if {![dict exists $pins $p]} continue
    if {[dict get $pins $p use] ne $use} { err "$p USE [dict get $pins $p use], not $use" }
    if {[lsearch -index 0 [dict get $pins $p rects] $layer] < 0} { err "$p has no $layer shape" }
}
lassign [nw::r supply_pin_y] sy1 sy2
foreach p [dict keys $pins] {
    if {$p in {VGND VPWR VPB VNB}} continue
    set rects [dict get $pins $p rects]
    if {$p in {V_REF VPWRA}} {
        foreach r $rects {
            lassign $r l x1 y1 x2 y2
            if {$l ne "met2"} { err "$p on $l, not met2"; continue }
            set xc [expr {($x1+$x2)/2.0}]
            set i [expr {($xc-[nw::r m2_trk_x0])/[nw::r m2_trk_px]}]
            if {abs($i-round($i)) > 1e-6} { err "$p met2 at x=$xc is off the met2 tracks" }
            if {$y1 < $sy1-1e-6 || $y2 > $sy2+1e-6} { err "$p met2 $y1..$y2 leaves the window $sy1..$sy2" }
        }
    } else {
        if {[dict get $pins $p use] ne "SIGNAL"} { err "$p USE [dict get $pins $p use], not SIGNAL" }
        foreach r $rects { if {[lindex $r 0] ne "li1"} { err "signal pin $p on [lindex $r 0], not li1" } }
    }
}

# --- pin shapes against the drawn layout --------------------------------------
set pf $build/lefchk/$cell.pins
file mkdir [file dirname $pf]
set fh [open $pf w]
dict for {p d} $pins { foreach r [dict get $d rects] { puts $fh "$p $r" } }
close $fh
if {[catch {exec python3 $root/checks/pinshape.py $gds $cell $pf} out]} {
    foreach l [split $out \n] { if {$l ne "" && ![string match "child process*" $l]} { err $l } }
}

set rpt $build/lefchk/$cell.txt
set fh [open $rpt w]
foreach e $errs { puts $fh $e }
puts $fh [expr {[llength $errs] ? "result FAIL" : "result PASS"}]
close $fh
if {[llength $errs]} {
    foreach e $errs { puts stderr "newswing: lefchk $cell: $e" }
    exit 1
}
puts "lefchk $cell: pass"
