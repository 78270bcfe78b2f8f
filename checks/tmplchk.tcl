# Template check of one cell's GDS: the rules that let it abut any cell, ours
# or sky130_fd_sc_hd, on either side, in either row, R0 or flipped, and sit
# under any PDN strap (the rule numbers and their reasons: tech/template.tcl):
#   - NPC at least npc_side from the left and right edges (npc.2);
#   - no met2, via1, met3, via2 within rail_band of a rail's centre line;
#   - hvtp / lvtn clear of the edges (vt_side where hd brings hvtp, vt_edge
#     everywhere);
#   - nsdm / psdm meet the side edges with the hd band profile, and no
#     implant edge faces a side closer than impl_1.
# The geometry is done by checks/tmplgeo.py (KLayout) on build/gds/<cell>.gds.
# usage: tclsh checks/tmplchk.tcl CELL      exit 1 on any violation, 2 if it cannot run
set root $::env(NW_ROOT); set build $::env(NW_BUILD)
source $root/tech/template.tcl
lassign $argv cell
if {$cell eq ""} { puts stderr "usage: tclsh checks/tmplchk.tcl CELL"; exit 2 }
set gds $build/gds/$cell.gds
set mag $build/mag/$cell.mag
foreach f [list $gds $mag] { if {![file exists $f]} { puts stderr "newswing: tmplchk $cell: missing $f"; exit 2 } }
# width from the saved layout's FIXED_BBOX
set fh [open $mag]; set t [read $fh]; close $fh
if {![regexp {magscale (\d+) (\d+)} $t -> m1 m2] || ![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} {
    puts stderr "newswing: tmplchk $cell: no FIXED_BBOX in $mag"; exit 2
}
set w [format %.3f [expr {($x2-$x1)*0.01*$m1/$m2}]]
set H [nw::r cell_h]
proc clip {a b} { return "[expr {max($a,0.0)}]:[expr {min($b,$::H)}]" }
lassign [nw::r nsdm_lo] a1 a2; lassign [nw::r nsdm_hi] b1 b2
set rules [list w=$w h=$H \
    rails=[join [lsort -real [concat [nw::r vgnd_y] [nw::r vpwr_y]]] ,] \
    band=[nw::r rail_band] npc_side=[nw::r npc_side] \
    vt_side=[nw::r vt_side] vt_edge=[nw::r vt_edge] hvtp_y=[join [nw::r hd_hvtp_y] :] \
    nsdm_edge=[clip $a1 $a2],[clip $b1 $b2] psdm_edge=[clip [nw::r psdm_y0] [nw::r psdm_y1]] \
    impl_1=[nw::r impl_1]]
set fh [open |[list python3 $root/checks/tmplgeo.py $gds $cell [join $rules " "] 2>@1] r]
puts -nonewline [read $fh]
if {[catch {close $fh} e opts]} {
    set code [lindex [dict get $opts -errorcode] 2]
    exit [expr {$code eq "1" ? 1 : 2}]
}
exit 0
