# newswing double-height template for Magic (sky130A).
#
# The one place that holds the cell template and the design-rule numbers the
# cell scripts use.  Every cell script sources this file, reads its own
# hand-written schematic (devices, sizes, pins) and then only says where its
# devices sit and how they are wired; every shape is painted and labelled by
# the procs below.
#
# Units: micrometres everywhere (converted to Magic's internal grid by nw::um).
# Geometry of a cell (y up):
#
#   5.44  ====== VGND rail (met1 0.48) ======   upper row: hd row flipped (MX)
#         nsdm band (nFETs)
#   4.135 - - nwell (VPWR, "VPB") top - - -
#   2.72  ====== VPWR rail (met1 0.48) ======   shared n-well of both rows
#   1.305 - - nwell bottom - - - - - - - - -
#         nsdm band (nFETs)
#   0.00  ====== VGND rail (met1 0.48) ======   lower row: hd row as is (R0)
#
# Two well plans:
#   full    : the hd-style VPWR n-well band spans the whole width; every PMOS
#             body is on VPB (dom_, rjb_, ssdv_ families).
#   island  : PMOS devices whose body is tied to their source sit in n-well
#             islands of their own, each with its own n-tap.  The VPWR band is
#             kept everywhere at least nwell_space away from the islands, so a
#             strip of it always runs through the cell and the wells of the
#             neighbours stay connected (ssd_ family).
# Implants are full-width hd-style bands written as Magic mask hints, carved
# around islands, so that any two cells abut cleanly.
#
# Layout notes for cell scripts (each one learnt from a DRC deck):
#  - Bands, full plan: nFET diffusion y 0.235..0.885 (lower) and 4.555..5.205
#    (upper); pFET diffusion 1.485..2.485 and 2.955..3.955.  A gate contact
#    shared by an nFET and a pFET column sits at y 1.16 / 4.28.
#  - Island plan: an island's n-well stays >= island_ymin (half the n-well
#    spacing) from the cell's top and bottom edges, since a flipped cell in
#    the double row across the VGND rail may bring its island as close;
#    its n-well is at least island_edge from both cell sides; islands must
#    leave a VPWR well strip nwell_1 high across the cell (checked).  nFETs
#    within 0.505 of a cell side keep to the hd nFET bands.
#  - Poly contact to p-diffusion 0.235, to n-diffusion 0.19; three gates in
#    series at minimum pitch: outer pads jog outwards 0.06, middle pad high.
#  - A tap butting a source: stack -endext {0.015 0} (gate 0.30 from the tap).
#  - li1 stays 0.255 away from the cell's top and bottom edges (the rows
#    above and below bring li1 rails and mcons), except rail connections.
#  - li1 within 0.17 of a cell side must stay 0.255 away from rail heights
#    (hd neighbours and taps run li1 rails there); li1 reaches a rail only
#    through nw::to_rail.
#  - met1 cannot cross the rails; li1 (and met2) can cross the VPWR rail.
#    Bridge li1 crossings with met1 (nw::mcon + nw::m1).

namespace eval nw {
    # ------------------------------------------------------------------
    # Template and rule numbers (um).  Names follow the sky130 rule names
    # where there is one.
    # ------------------------------------------------------------------
    variable rule [dict create \
        site_name      nw_dbl   \
        site_w         0.46     \
        cell_h         5.44     \
        rail_w         0.48     \
        vgnd_y         {0.0 5.44} \
        vpwr_y         2.72     \
        li_rail_hw     0.085    \
        nwell_y0       1.305    \
        nwell_y1       4.135    \
        nwell_side     0.19     \
        psdm_y0        1.355    \
        psdm_y1        4.085    \
        nsdm_lo        {-0.19 1.015} \
        nsdm_hi        {4.425 5.63}  \
        nwell_2a       1.27     \
        nwell_1        0.84     \
        nwell_encl_pd  0.18     \
        nwell_encl_tap 0.18     \
        ndiff_nwell    0.34     \
        impl_1         0.38     \
        impl_encl      0.125    \
        poly_l         0.15     \
        poly_2         0.21     \
        poly_endcap    0.13     \
        licon          0.17     \
        licon_2        0.17     \
        diff_encl_lic  0.06     \
        licon_gate     0.055    \
        pc_encl        0.05     \
        pc_encl_end    0.08     \
        pc_diff        0.19     \
        pc_pdiff       0.235    \
        pc_side        0.37     \
        npc_side       0.27     \
        npc_encl       0.10     \
        rail_band      0.38     \
        vt_side        0.38     \
        vt_edge        0.19     \
        hd_hvtp_y      {1.25 4.19} \
        li_w           0.17     \
        li_2           0.17     \
        li_ext         0.08     \
        li_edge        0.255    \
        mcon           0.17     \
        m1_encl_mcon   0.03     \
        m1_encl_mcon_e 0.06     \
        m1_w           0.14     \
        m1_2           0.14     \
        via1           0.15     \
        m_encl_via     0.055    \
        m_encl_via_e   0.085    \
        m2_w           0.14     \
        li_trk_x0      0.23     \
        li_trk_px      0.46     \
        li_trk_y0      0.17     \
        li_trk_py      0.34     \
        m2_trk_x0      0.23     \
        m2_trk_px      0.46     \
        island_edge    1.46     \
        island_ymin    0.635    \
        row_impl_edge  0.19     \
        supply_pin_y   {0.68 1.87} \
    ]
    # Rules for abutting any cell (ours or an hd one) on any side, in either
    # row, R0 or flipped (checked when a cell is built, nw::cell_end, and on
    # its GDS by checks/tmplchk.tcl):
    # npc_side: NPC keeps 0.27 (npc.2) from the left and right edges: hd logic
    #   cells (inv_1, nand2_1, conb_1 ...) draw NPC up to their own edge.
    #   Magic draws NPC npc_encl around a poly contact, so a poly contact's
    #   licon keeps pc_side = 0.27 + 0.10 from a side (centre >= 0.455).
    # rail_band: no internal met2, via1, met3 or via2 within 0.38 of a rail's
    #   centre line (y 0, 2.72, 5.44): pdngen's met1-met4 via stack under a
    #   strap puts a ~1.54 x 0.37 met2 pad on the rail, which would short it
    #   (half the pad 0.185 + met2 spacing 0.14 = 0.325, rounded up).  Cross
    #   the VPWR rail on li1.
    # vt_side / vt_edge: hvtp and lvtn keep 0.38 (hvtp.2) from a side where
    #   hd neighbours bring their hvtp band (hd_hvtp_y, both rows) to the
    #   edge, and 0.19 (half of lvtn.2 / hvtp.2) from every edge elsewhere,
    #   so that two of our cells abutting, flipped or not, keep 0.38.
    #   Magic draws lvtn 0.18 around an nfetlvt gate (poly end cap included).
    # Implants: nsdm/psdm meet a side edge exactly as the hd bands do
    #   (nsdm_lo, nsdm_hi, psdm_y0..psdm_y1) and no implant edge faces a side
    #   closer than impl_1 (nw::cell_end draws them so; tmplchk checks it).
    # supply_pin_y: y-extent of the met2 pins of V_REF and VPWRA.  They sit on
    # met2 tracks of their own in the lower row, clear of the VGND and VPWR
    # rail bands (rail edge + 0.44 um on both sides).

    # Device kinds -> Magic types
    variable kinds [dict create \
        n    {fet scnfet    diff ndiff diffc ndiffc well p} \
        nlvt {fet nfetlvt   diff ndiff diffc ndiffc well p} \
        p    {fet scpfet    diff pdiff diffc pdiffc well n} \
        phvt {fet scpfethvt diff pdiff diffc pdiffc well n} \
    ]
    variable model2kind [dict create \
        sky130_fd_pr__nfet_01v8     n \
        sky130_fd_pr__nfet_01v8_lvt nlvt \
        sky130_fd_pr__pfet_01v8     p \
        sky130_fd_pr__pfet_01v8_hvt phvt \
    ]
    variable cell ""
    variable width 0
    variable plan full
    variable islands {}
    variable dev
    array set dev {}
    variable ports {}
    variable status ""
    variable term
    array set term {}
}

proc nw::r {key} { variable rule; return [dict get $rule $key] }
proc nw::fmt {v} { return [format %.3f $v] }
proc nw::snap {v} { return [expr {round($v*200.0)/200.0}] }

proc nw::die {msg} { error $msg }

# --- painting -----------------------------------------------------------
proc nw::box {x1 y1 x2 y2} {
    if {$x2 < $x1} {set t $x1; set x1 $x2; set x2 $t}
    if {$y2 < $y1} {set t $y1; set y1 $y2; set y2 $t}
    magic::box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
}
proc nw::paint {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; magic::paint $layer }
proc nw::erase_box {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; magic::erase $layer }

# A Manhattan path of width w through points {x y x y ...}; ends are
# extended by w/2 so corners are square.
proc nw::path {layer pts {w 0}} {
    if {$w == 0} {
        set w [expr {$layer eq "metal2" ? [r m2_w] : ($layer eq "metal1" ? [r m1_w] : [r li_w])}]
    }
    set h [expr {$w/2.0}]
    set n [llength $pts]
    if {$n == 2} { paint $layer {*}[list [expr {[lindex $pts 0]-$h}] [expr {[lindex $pts 1]-$h}] [expr {[lindex $pts 0]+$h}] [expr {[lindex $pts 1]+$h}]]; return }
    for {set i 0} {$i+3 < $n} {incr i 2} {
        lassign [lrange $pts $i $i+3] xa ya xb yb
        if {$xa != $xb && $ya != $yb} { die "path on $layer not Manhattan at ($xa,$ya)-($xb,$yb) in $nw::cell" }
        paint $layer [expr {min($xa,$xb)-$h}] [expr {min($ya,$yb)-$h}] [expr {max($xa,$xb)+$h}] [expr {max($ya,$yb)+$h}]
    }
}
proc nw::li {pts {w 0}} { path locali $pts $w }
proc nw::poly {pts {w 0.15}} { path poly $pts $w }
proc nw::m1 {pts {w 0}} { path metal1 $pts $w }
proc nw::m2 {pts {w 0}} { path metal2 $pts $w }

# li1-met1 contact at (x,y) with its met1 enclosure (0.03 / 0.06) and li pad.
proc nw::mcon {x y {orient h}} {
    set c [expr {[r mcon]/2.0}]
    paint locali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    set a [expr {$c+[r m1_encl_mcon]}]; set b [expr {$c+[r m1_encl_mcon_e]}]
    if {$orient eq "h"} { paint metal1 [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}] } \
    else               { paint metal1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}] }
    paint viali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
# met1-met2 via at (x,y).  Magic draws via1 as the 0.26 um square of
# cut (0.15) plus the 0.055 metal enclosure; the metals get 0.085 more at
# both ends along `orient` (v or h).
proc nw::via1 {x y {orient v}} {
    set c [expr {[r via1]/2.0 + [r m_encl_via]}]
    set e [expr {[r via1]/2.0 + [r m_encl_via_e]}]
    if {$orient eq "h"} {set ax $e; set ay $c} else {set ax $c; set ay $e}
    paint metal1 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
    paint metal2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
    paint via1 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

# Join a contact column at x to the rail of net VGND or VPWR; y is a point
# of the column's li1.
#  VGND (the outer rails): an mcon at (x,y) and a met1 strap to the rail, so
#   no li1 of the cell comes near its top or bottom edge, where the rows
#   across the rail run li1 rails and contacts of their own.
#  VPWR: li1 up or down to the rail and an mcon on it.
proc nw::to_rail {x y net} {
    set h [expr {[r mcon]/2.0 + [r m1_encl_mcon]}]
    switch -- $net {
        VGND {
            set yr [expr {$y < [r cell_h]/2 ? 0.0 : [r cell_h]}]
            mcon $x $y v
            paint metal1 [expr {$x-$h}] [expr {min($y,$yr)}] [expr {$x+$h}] [expr {max($y,$yr)}]
        }
        VPWR {
            set yr [r vpwr_y]
            li [list $x $y $x $yr]
            mcon $x $yr
        }
        default { die "to_rail: $net is not a rail" }
    }
}

# Track helpers: x of li1/met2 track i, y of li1 track j.
proc nw::tx {i} { return [expr {[r li_trk_x0] + $i*[r li_trk_px]}] }
proc nw::ty {j} { return [expr {[r li_trk_y0] + $j*[r li_trk_py]}] }

# --- schematic: the one place that holds devices, sizes and pins --------
proc nw::read_schematic {file cellname} {
    variable dev; variable ports; variable status
    array unset dev; array set dev {}
    if {![file readable $file]} { die "schematic $file not found for $cellname" }
    set fh [open $file]; set txt [read $fh]; close $fh
    # "* @status <text>": what the cell is for, when that is not the obvious
    # (the LEF, the Liberty and the datasheet carry it)
    set status ""
    regexp -line {^\*\s*@status\s+(.*\S)\s*$} $txt -> status
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set in 0
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cellname} { set in 1; set ports [lrange $w 2 end]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in} continue
        if {[string toupper [string index $k 0]] eq "X"} {
            set name [string range [lindex $w 0] 1 end]
            lassign [lrange $w 1 5] d g s b model
            set p [dict create d $d g $g s $s b $b model $model]
            foreach kv [lrange $w 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $kv -> pk pv]} { dict set p [string tolower $pk] $pv }
            }
            set dev($name) $p
        }
    }
    if {![llength $ports]} { die "no .subckt $cellname in $file" }
}
proc nw::devp {name key} {
    variable dev
    if {![info exists dev($name)]} { die "device $name is not in the schematic of $nw::cell" }
    return [dict get $dev($name) $key]
}

# Bottom of a lower-row nFET strip (hd nFET band y 0.235..0.885) for the
# given devices: bottom-aligned at 0.235, or, when any of them is lvt,
# top-aligned at 0.885 so that its lvtn (0.18 around the gate) keeps vt_edge
# from the bottom edge, where the cell below (flipped across the VGND rail)
# may bring lvtn of its own.
proc nw::nband_lo_yb {devs} {
    set W 0; set lvt 0
    foreach d $devs {
        set W [expr {max($W, [devp $d w])}]
        if {[string match *_lvt [devp $d model]]} { set lvt 1 }
    }
    if {!$lvt} { return 0.235 }
    set yb [expr {0.885 - $W}]
    if {$yb < [r vt_edge] + 0.18 - 1e-6} {
        die "$nw::cell: lvt nFETs [join $devs {, }] W $W do not fit the lower nFET band with lvtn [r vt_edge] from the edge (W <= [expr {0.885 - [r vt_edge] - 0.18}])"
    }
    return $yb
}

# --- cell frame ----------------------------------------------------------
proc nw::cell_begin {name sites plan} {
    variable cell $name; variable width; variable islands {}; variable term
    variable hints; variable labels {}; variable pinrects {}
    array unset term; array set term {}
    set hints [dict create]
    if {$plan ni {full island}} { die "unknown well plan $plan" }
    set nw::plan $plan
    set width [expr {$sites*[r site_w]}]
    tech unlock *
    load $name -silent
    select top cell; erase *
}

# Placement checks shared by the island procs: an island keeps island_edge
# from the side edges and island_ymin from the top and bottom edges (an
# island of the cell across the rail may face it).
proc nw::island_check {x1 y1 x2 y2} {
    variable width
    if {$nw::plan ne "island"} { die "island in a cell of plan $nw::plan" }
    if {$x1 < [r island_edge] - 1e-6 || $x2 > $width - [r island_edge] + 1e-6} {
        die "island $x1..$x2 closer than [r island_edge] to the cell edge in $nw::cell"
    }
    if {$y1 < [r island_ymin]-1e-6 || $y2 > [r cell_h]-[r island_ymin]+1e-6} {
        die "island y $y1..$y2 in $nw::cell: closer than [r island_ymin] to the top or bottom edge (an island of the cell across the rail may face it)"
    }
}

# An n-well island for PMOS devices whose body is tied to their source.
# (x1,y1)-(x2,y2) is the n-well; the n-tap sits at the given side
# (left/right), as wide as tapw, butting the p-diffusion.
# Returns nothing; records the island for the well and implant plan.
proc nw::island {x1 y1 x2 y2 tapside tapw {tapy {}}} {
    variable islands
    island_check $x1 $y1 $x2 $y2
    paint nwell $x1 $y1 $x2 $y2
    set e [r nwell_encl_tap]
    if {$tapside eq "left"} { set tx1 [expr {$x1+$e}]; set tx2 [expr {$x1+$e+$tapw}]; set impl_split [expr {$tx2}] } \
    else                    { set tx2 [expr {$x2-$e}]; set tx1 [expr {$x2-$e-$tapw}]; set impl_split [expr {$tx1}] }
    # the tap spans the island, or tapy {y1 y2} (as high as the p-diffusion
    # it butts when the island is taller than that diffusion)
    if {[llength $tapy] == 2} { lassign $tapy ty1 ty2 } else { set ty1 [expr {$y1+$e}]; set ty2 [expr {$y2-$e}] }
    paint nsubdiff $tx1 $ty1 $tx2 $ty2
    # tap contacts, one column in the middle of the tap
    set cx [expr {($tx1+$tx2)/2.0}]
    set ys [contacts_y $ty1 $ty2]
    set c [expr {[r licon]/2.0}]
    foreach y $ys { paint nsubdiffcont [expr {$cx-$c}] [expr {$y-$c}] [expr {$cx+$c}] [expr {$y+$c}] }
    paint locali [expr {$cx-$c}] [expr {[lindex $ys 0]-$c-[r li_ext]}] [expr {$cx+$c}] [expr {[lindex $ys end]+$c+[r li_ext]}]
    lappend islands [list $x1 $y1 $x2 $y2 $tapside $impl_split]
    # tap contact column x, its li1 y-range, and the x where the p-diffusion
    # butts the tap
    return [list $cx [expr {[lindex $ys 0]-$c-[r li_ext]}] [expr {[lindex $ys end]+$c+[r li_ext]}] $impl_split]
}

# An n-well island whose tap is a bar below (side bottom) or above (side
# top) its p-diffusion, not butting it: tap x tx1..tx2, y ty1..ty2, at least
# diff spacing (0.27) from the p-diffusion, which the caller draws.  Cheaper
# in width than a tap at the side when the island has height to spare.
# Contacts: one per listed x (cxs) at the middle of the bar.  Returns the y
# of the contacts; the implant split (nsdm over the tap, psdm over the rest)
# is half-way between tap and diffusion, given as split.
proc nw::island_bar {x1 y1 x2 y2 side tx1 ty1 tx2 ty2 cxs split} {
    variable islands
    island_check $x1 $y1 $x2 $y2
    set e [r nwell_encl_tap]
    if {$tx1 < $x1+$e-1e-6 || $tx2 > $x2-$e+1e-6 || $ty1 < $y1+$e-1e-6 || $ty2 > $y2-$e+1e-6} {
        die "island tap of $nw::cell not inside the n-well by [r nwell_encl_tap]"
    }
    paint nwell $x1 $y1 $x2 $y2
    paint nsubdiff $tx1 $ty1 $tx2 $ty2
    set c [expr {[r licon]/2.0}]
    set cy [expr {($ty1+$ty2)/2.0}]
    foreach cx $cxs {
        paint nsubdiffcont [expr {$cx-$c}] [expr {$cy-$c}] [expr {$cx+$c}] [expr {$cy+$c}]
        paint locali [expr {$cx-$c}] [expr {$cy-$c-[r li_ext]}] [expr {$cx+$c}] [expr {$cy+$c+[r li_ext]}]
    }
    lappend islands [list $x1 $y1 $x2 $y2 $side $split]
    return $cy
}

# An n-well island whose tap sits in the middle of its p-diffusion, butting
# the diffusion on both sides (tx1..tx2, as high as the diffusion ty1..ty2):
# for two fingers sharing their source, D-g-S | tap | S-g-D.  One column of
# tap contacts at cx.  Returns {cx ybot ytop} of the tap contacts' li1.
proc nw::island_mid {x1 y1 x2 y2 tx1 ty1 tx2 ty2 cx} {
    variable islands
    island_check $x1 $y1 $x2 $y2
    paint nwell $x1 $y1 $x2 $y2
    paint nsubdiff $tx1 $ty1 $tx2 $ty2
    set c [expr {[r licon]/2.0}]
    set ys [contacts_y $ty1 $ty2]
    foreach y $ys { paint nsubdiffcont [expr {$cx-$c}] [expr {$y-$c}] [expr {$cx+$c}] [expr {$y+$c}] }
    set l1 [expr {[lindex $ys 0]-$c-[r li_ext]}]; set l2 [expr {[lindex $ys end]+$c+[r li_ext]}]
    paint locali [expr {$cx-$c}] $l1 [expr {$cx+$c}] $l2
    lappend islands [list $x1 $y1 $x2 $y2 mid [list $tx1 $tx2]]
    return [list $cx $l1 $l2]
}

# y centres of a column of licons in diffusion y1..y2.  The diffusion
# encloses each licon by 0.04, and by 0.06 on the top or the bottom side
# (licon.5a/5c; the gate side has only 0.055).  The contacts' li1 (0.08
# beyond the licons) keeps li_edge away from the cell's top and bottom edges,
# where the rows above and below bring their li1 rails and mcons.
proc nw::contacts_y {y1 y2 {max 99}} {
    set c [r licon]; set s [r licon_2]
    set clo [expr {[r li_edge] + [r li_ext]}]
    set chi [expr {[r cell_h] - [r li_edge] - [r li_ext]}]
    set best {}
    foreach {elo ehi} {0.04 0.06 0.06 0.04} {
        set lo [expr {max($y1+$elo, $clo)}]; set hi [expr {min($y2-$ehi, $chi)}]
        set n [expr {int(floor(($hi-$lo+$s)/($c+$s)+1e-6))}]
        if {$n > $max} {set n $max}
        if {$n >= 1 && ($best eq "" || $n > [lindex $best 0])} { set best [list $n $lo $hi] }
    }
    if {$best eq ""} { die "diffusion $y1..$y2 has no room for a contact in $nw::cell" }
    lassign $best n lo hi
    set span [expr {$n*$c+($n-1)*$s}]
    set y0 [expr {($lo+$hi)/2.0 - $span/2.0 + $c/2.0}]
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [snap [expr {$y0+$i*($c+$s)}]] }
    return $ys
}

# The devices of one diffusion: all n or all p and of one width.  Returns
# {kind-dict W fets}, fets a dev -> fet-layer list.
proc nw::same_kind {devs what} {
    variable kinds; variable model2kind
    set model [devp [lindex $devs 0] model]
    if {![dict exists $model2kind $model]} { die "unknown model $model" }
    set K [dict get $kinds [dict get $model2kind $model]]
    set W [devp [lindex $devs 0] w]
    set fets {}
    foreach d $devs {
        set k2 [dict get $kinds [dict get $model2kind [devp $d model]]]
        if {[dict get $k2 diff] ne [dict get $K diff] || abs([devp $d w]-$W) > 1e-9} { die "$what in $nw::cell mixes n/p or widths at $d" }
        lappend fets $d [dict get $k2 fet]
    }
    return [list $K $W $fets]
}

# --- transistors -----------------------------------------------------------
# A stack of series devices on one horizontal diffusion strip, poly vertical.
#   x0     left edge of the diffusion
#   yb     bottom edge of the diffusion
#   items  {net dev net dev net ...}: nets are source/drain nodes from left to
#          right (a net written as "~NET" is an uncontacted series node,
#          "~NET/LEN" one LEN um long), devs are
#          device names of the schematic.  All devices of a stack have the
#          same W (from the schematic); each gate's length comes from it too.
#   opts   -ncont N: at most N contacts per column
#          -endext {l r}: lengthen the end contact regions (a source butting
#          a tap keeps the gate tap_gate away from the tap)
# Records term(<cell-local key>) = {x ybot ytop} for every contacted node as
# "<dev>.<d|s>" and for each gate "<dev>.g" = {xc ybot ytop xleft xright}.
# Returns the x of the right edge of the diffusion.
proc nw::stack {x0 yb items args} {
    variable kinds; variable model2kind; variable term
    set ncont 99; set ext {0 0}
    foreach {k v} $args {
        switch -- $k {
            -ncont {set ncont $v}
            -endext {set ext $v}
            default {die "stack: bad option $k"}
        }
    }
    set devs {}; set nets {}
    foreach {n d} $items { lappend nets $n; if {$d ne ""} {lappend devs $d} }
    if {[llength $nets] != [llength $devs]+1} { die "stack $items: need net dev net ... net" }
    lassign [same_kind $devs stack] K W fets; array set fet $fets
    set yt [expr {$yb+$W}]
    set c [r licon]; set lg [r licon_gate]; set e [r diff_encl_lic]
    set ys [contacts_y $yb $yt $ncont]
    set x $x0
    set i 0
    foreach n $nets {
        set first [expr {$i == 0}]; set last [expr {$i == [llength $nets]-1}]
        if {[string index $n 0] ne "~"} {
            set lo [expr {$first ? $e : $lg}]
            set hi [expr {$last ? $e : $lg}]
            if {$first} { set lo [expr {$lo + [lindex $ext 0]}] }
            if {$last}  { set hi [expr {$hi + [lindex $ext 1]}] }
            set cx [expr {$x+$lo+$c/2.0}]
            set xr [expr {$x+$lo+$c+$hi}]
            paint [dict get $K diff] $x $yb $xr $yt
            foreach y $ys { paint [dict get $K diffc] [expr {$cx-$c/2}] [expr {$y-$c/2}] [expr {$cx+$c/2}] [expr {$y+$c/2}] }
            set l1 [expr {[lindex $ys 0]-$c/2-[r li_ext]}]; set l2 [expr {[lindex $ys end]+$c/2+[r li_ext]}]
            paint locali [expr {$cx-$c/2}] $l1 [expr {$cx+$c/2}] $l2
            set rec [list $cx $l1 $l2 $n]
            if {!$first} { set term([lindex $devs $i-1].[side_of [lindex $devs $i-1] $n]) $rec }
            if {!$last}  { set term([lindex $devs $i].[side_of [lindex $devs $i] $n]) $rec }
            set term($n@[fmt $cx]) $rec
            set x $xr
        } else {
            if {$first || $last} { die "stack ends must be contacted in $nw::cell" }
            # ~NET or ~NET/LEN: LEN um of uncontacted diffusion (default
            # the poly spacing), e.g. to make room for the gate contacts
            lassign [split [string range $n 1 end] /] nn len
            if {$len eq ""} { set len [r poly_2] }
            side_of [lindex $devs $i-1] $nn; side_of [lindex $devs $i] $nn
            set xr [expr {$x+$len}]
            paint [dict get $K diff] $x $yb $xr $yt
            set x $xr
        }
        if {!$last} {
            set d [lindex $devs $i]
            set L [devp $d l]
            set xg2 [expr {$x+$L}]
            paint $fet($d) $x $yb $xg2 $yt
            paint poly $x [expr {$yb-[r poly_endcap]}] $xg2 $yb
            paint poly $x $yt $xg2 [expr {$yt+[r poly_endcap]}]
            set term($d.g) [list [expr {($x+$xg2)/2.0}] [expr {$yb-[r poly_endcap]}] [expr {$yt+[r poly_endcap]}] $x $xg2]
            set term($d.yd) [list $yb $yt]
            set x $xg2
        }
        incr i
    }
    return $x
}

# A diffusion strip with every gate and contact at a given x (the generator
# puts gates on the hd tracks).  items {net dev net dev ... net}; xs the x of
# each item (contact centre of a contacted net, gate centre of a device, any
# x inside the node for an uncontacted "~net").  Each device's diffusion is
# its own W from the schematic, bottom-aligned at yb (or top-aligned at yb +
# the widest W with -align top), so widths may step at a shared contact
# (the caller keeps the narrower gate poly_diff clear of the wider end:
# 0.275 from the contact centre).  Options:
#   -cy {y1 y2}   keep the contacts (and their li1) inside y1..y2
#   -ncont N      at most N contacts per column
#   -align top|bottom
# Records term(dev.g), term(dev.yd), term(dev.d|s), term(net@x) as nw::stack.
# Returns the x of the right end of the diffusion.
proc nw::strip {yb items xs args} {
    variable kinds; variable model2kind; variable term
    set o [dict merge {-cy {} -ncont 99 -align bottom} $args]
    if {[llength $items] != [llength $xs]} { die "strip in $nw::cell: [llength $items] items, [llength $xs] x values" }
    set c [expr {[r licon]/2.0}]
    set devs {}
    foreach it $items { if {[info exists nw::dev($it)]} { lappend devs $it } }
    set Wmax 0
    foreach d $devs { set Wmax [expr {max($Wmax, [devp $d w])}] }
    set yr {}
    foreach d $devs {
        set W [devp $d w]
        if {[dict get $o -align] eq "top"} { set y1 [expr {$yb + $Wmax - $W}] } else { set y1 $yb }
        dict set yr $d [list $y1 [expr {$y1 + $W}]]
        set K [dict get $kinds [dict get $model2kind [devp $d model]]]
        dict set fet $d [dict get $K fet]
        dict set dif $d [dict get $K diff]
        dict set difc $d [dict get $K diffc]
    }
    set n [llength $items]
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]; set x [lindex $xs $k]
        if {[info exists nw::dev($it)]} {
            set d $it
            lassign [dict get $yr $d] y1 y2
            set L [devp $d l]
            set xl [expr {$x - $L/2.0}]; set xr [expr {$x + $L/2.0}]
            # diffusion from the node on the left to the node on the right
            set a [lindex $xs $k-1]; set b [lindex $xs $k+1]
            set na [lindex $items $k-1]; set nb [lindex $items $k+1]
            set ea [expr {[string index $na 0] eq "~" ? 0 : ($k == 1 ? $c + 0.06 : $c + 0.04)}]
            set eb [expr {[string index $nb 0] eq "~" ? 0 : ($k == $n-2 ? $c + 0.06 : $c + 0.04)}]
            paint [dict get $dif $d] [expr {$a - $ea}] $y1 [expr {$b + $eb}] $y2
            paint [dict get $fet $d] $xl $y1 $xr $y2
            paint poly $xl [expr {$y1 - [r poly_endcap]}] $xr $y1
            paint poly $xl $y2 $xr [expr {$y2 + [r poly_endcap]}]
            set term($d.g) [list $x [expr {$y1 - [r poly_endcap]}] [expr {$y2 + [r poly_endcap]}] $xl $xr]
            set term($d.yd) [list $y1 $y2]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set net [lindex $items $k]; set x [lindex $xs $k]
        if {[info exists nw::dev($net)]} continue
        if {[string index $net 0] eq "~"} {
            set nn [string range $net 1 end]
            foreach j [list [expr {$k-1}] [expr {$k+1}]] { if {$j >= 0 && $j < $n} { side_of [lindex $items $j] $nn } }
            continue
        }
        # contacts inside every adjacent device's diffusion
        set lo -1e9; set hi 1e9; set dc ""
        foreach j [list [expr {$k-1}] [expr {$k+1}]] {
            if {$j < 0 || $j >= $n} continue
            lassign [dict get $yr [lindex $items $j]] y1 y2
            set lo [expr {max($lo, $y1)}]; set hi [expr {min($hi, $y2)}]
            set dc [dict get $difc [lindex $items $j]]
        }
        set cy [dict get $o -cy]
        if {[llength $cy] == 2} {
            set lo [expr {max($lo, [lindex $cy 0] + [r li_ext] - 0.04)}]
            set hi [expr {min($hi, [lindex $cy 1] - [r li_ext] + 0.04)}]
        }
        set ys [contacts_y $lo $hi [dict get $o -ncont]]
        foreach y $ys { paint $dc [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}] }
        set l1 [expr {[lindex $ys 0]-$c-[r li_ext]}]; set l2 [expr {[lindex $ys end]+$c+[r li_ext]}]
        paint locali [expr {$x-$c}] $l1 [expr {$x+$c}] $l2
        set rec [list $x $l1 $l2 $net]
        foreach j [list [expr {$k-1}] [expr {$k+1}]] {
            if {$j >= 0 && $j < $n} { set term([lindex $items $j].[side_of [lindex $items $j] $net]) $rec }
        }
        set term($net@[fmt $x]) $rec
    }
    return [expr {[lindex $xs end] + $c + 0.06}]
}

# Which terminal (d or s) of device dev is net n.
proc nw::side_of {dev n} {
    if {[devp $dev d] eq $n} { return d }
    if {[devp $dev s] eq $n} { return s }
    die "net $n is neither drain nor source of $dev in $nw::cell"
}

# x, y-range of a recorded terminal
proc nw::T {key} {
    variable term
    if {![info exists term($key)]} { die "no terminal $key drawn in $nw::cell" }
    return $term($key)
}
proc nw::tx_of {key} { return [lindex [T $key] 0] }
# the x of every contact column of a net, left to right
proc nw::columns {net} {
    variable term
    return [lsort -real [lmap k [array names term $net@*] {lindex $term($k) 0}]]
}
# An island's supply (VPWRA): its tap column xt and the source columns xs
# joined on met1 (0.23 wide) at height y, from xt to x2 (default the last
# source column), and a via1 to the supply's met2 pin on track `track`.
proc nw::island_supply {net xt xs y track {x2 ""}} {
    mcon $xt $y
    foreach x $xs { mcon $x $y }
    if {$x2 eq ""} { set x2 [lindex [lsort -real $xs] end] }
    m1 [list $xt $y $x2 $y] 0.23
    via1 [supply_pin $net $track power] $y h
}
# An n-well island with its tap at the left (0.41 wide), 0.635 above the
# bottom edge, holding one p-diffusion strip `items` (net dev net ... as
# nw::stack, all of one W) bottom-aligned at yb: the island as wide as the
# strip needs (0.30 at its ends, 0.28 per inner contact, the gates' L).
# Draws both; returns {xt t1 t2 xb} as nw::island, and the island's right
# edge x2.
proc nw::island_strip {x1 yb items} {
    set tapw 0.41
    set devs {}; set nets {}
    foreach {n d} $items { lappend nets $n; if {$d ne ""} { lappend devs $d } }
    set L 0.0; foreach d $devs { set L [expr {$L + [devp $d l]}] }
    set W [devp [lindex $devs 0] w]
    set x2 [expr {$x1 + 0.18 + $tapw + 0.3 + $L + ([llength $nets] - 2)*0.28 + 0.285 + 0.18}]
    set isl [island $x1 0.635 $x2 [expr {$yb + $W + 0.18}] left $tapw]
    stack [lindex $isl 3] $yb $items -endext {0.015 0}
    return [concat $isl [list $x2]]
}

# Contact columns joined on met1: an mcon at each x at height y (orientation
# o), met1 from the leftmost to the rightmost.
proc nw::join_m1 {xs y {o h}} {
    foreach x $xs { mcon $x $y $o }
    set xs [lsort -real $xs]
    m1 [list [lindex $xs 0] $y [lindex $xs end] $y]
}

# Gates of two devices (d1 left, d2 right) joined by a poly bar at height y
# below their diffusion, with a poly contact hanging from it at (x, yc).
proc nw::gate_bar {d1 d2 y x yc} {
    lassign [T $d1.g] - gy - l1 r1
    lassign [T $d2.g] - - - l2 r2
    paint poly $l1 $y $r1 $gy
    paint poly $l2 $y $r2 $gy
    paint poly $l1 [expr {$y-0.075}] $r2 [expr {$y+0.075}]
    pcont $x $yc v v
}
# Gates of two devices facing each other across a contact (d1 left, d2
# right) joined by a poly block below the upper nFET band, its contact in the
# middle at y 4.18 with li1 down to y 3.91.  Returns the contact's x.
proc nw::gate_block {d1 d2} {
    lassign [T $d1.g] - gy - l1 r1
    lassign [T $d2.g] - - - l2 r2
    set x [expr {($r1 + $l2)/2.0}]
    paint poly $l1 4.015 $r2 $gy
    pcont $x 4.18 v v
    li [list $x 4.18 $x 3.91]
    return $x
}
# A two-finger clamp VPWR-da-net-db-VPWR in the upper nFET band from x0: the
# gates joined by a poly bar below the diffusion with the contact jogged right
# of db, the VPWR contacts on met1 at y 4.88 and down to the VPWR rail.
# Returns the contact {x y}.
proc nw::clamp2 {x0 da net db} {
    stack $x0 4.555 [list VPWR $da $net $db VPWR]
    set xva [tx_of $da.d]; set xvb [tx_of $db.d]
    set pr [gate $db b 0 0.2]
    lassign [T $da.g] - gyb gyt gl gr
    paint poly $gl [expr {[lindex $pr 1]+0.015}] $gr $gyb
    paint poly $gl [expr {[lindex $pr 1]+0.015}] [lindex [T $db.g] 4] [expr {[lindex $pr 1]+0.165}]
    join_m1 [list $xva $xvb] 4.88 v
    m1 [list $xva 4.88 $xva [r vpwr_y]]
    return $pr
}

# Several contact-column x values at once: nw::cols {var key var key ...}
# sets each var in the caller to [nw::tx_of key].
proc nw::cols {pairs} {
    foreach {v k} $pairs { upvar 1 $v x; set x [tx_of $k] }
}

# Poly contact for the gate of device dev, on side t (top) or b (bottom) of
# its diffusion, `dist` um beyond the minimum distance.  A poly strip of the
# gate's length joins the gate to the contact pad.  dx shifts the pad
# sideways (the poly jogs).  Returns {x y} of the contact centre.
proc nw::gate {dev side {dist 0} {dx 0}} {
    lassign [T $dev.g] xc gyb gyt xl xr
    lassign [T $dev.yd] yb yt
    set c [expr {[r licon]/2.0}]
    set pe [r pc_encl]; set pee [r pc_encl_end]
    variable model2kind
    set pd [expr {[string index [dict get $model2kind [devp $dev model]] 0] eq "p" ? [r pc_pdiff] : [r pc_diff]}]
    # the pad's li1 keeps li_2 from the source/drain li1, which reaches up
    # to 0.04 + li_ext beyond the diffusion
    set off [expr {max($pd, 0.04 + [r li_2]) + $c + $dist}]
    if {$side eq "t"} { set yc [expr {$yt+$off+[r li_ext]}] } else { set yc [expr {$yb-$off-[r li_ext]}] }
    set yc [snap $yc]
    set xp [expr {$xc+$dx}]
    # pad: licon + enclosure 0.05 sideways, 0.08 along the gate
    set p1 [expr {$xp-$c-$pe}]; set p2 [expr {$xp+$c+$pe}]
    set q1 [expr {$yc-$c-$pee}]; set q2 [expr {$yc+$c+$pee}]
    paint poly $p1 $q1 $p2 $q2
    # joining poly: the gate column up to the pad's centre; a sideways pad
    # is joined by a bar as high as the pad (no notch between them)
    if {$side eq "t"} { paint poly $xl $gyt $xr $yc } else { paint poly $xl $yc $xr $gyb }
    if {$dx != 0} { paint poly [expr {min($xl,$p1)}] $q1 [expr {max($xr,$p2)}] $q2 }
    paint polycont [expr {$xp-$c}] [expr {$yc-$c}] [expr {$xp+$c}] [expr {$yc+$c}]
    paint locali [expr {$xp-$c}] [expr {$yc-$c-[r li_ext]}] [expr {$xp+$c}] [expr {$yc+$c+[r li_ext]}]
    return [list $xp $yc]
}

# Join the gates of two devices whose gate columns face each other across
# the gap between an nFET and a pFET band (same x): poly between them.
proc nw::gate_link {d1 d2} {
    lassign [T $d1.g] x1 a1 b1 l1 r1
    lassign [T $d2.g] x2 a2 b2 l2 r2
    if {abs($x1-$x2) > 1e-6} { die "gate_link $d1 $d2: columns differ ($x1 / $x2)" }
    set ylo [expr {min($b1,$b2)}]; set yhi [expr {max($a1,$a2)}]
    if {$b1 < $a2} { paint poly $l1 $b1 $r1 $a2 } else { paint poly $l1 $b2 $r1 $a1 }
}
# A poly contact with its poly pad and li1 pad centred at (x,y); the pad's
# 0.08 poly and li overhang run along `dir` (v: vertical, h: horizontal).
proc nw::pcont {x y {pdir v} {ldir ""}} {
    if {$ldir eq ""} { set ldir $pdir }
    set c [expr {[r licon]/2.0}]
    set pe [r pc_encl]; set pee [r pc_encl_end]
    if {$pdir eq "v"} { set px [expr {$c+$pe}]; set py [expr {$c+$pee}] } \
    else             { set px [expr {$c+$pee}]; set py [expr {$c+$pe}] }
    if {$ldir eq "v"} { set lx $c; set ly [expr {$c+[r li_ext]}] } \
    else             { set lx [expr {$c+[r li_ext]}]; set ly $c }
    paint poly [expr {$x-$px}] [expr {$y-$py}] [expr {$x+$px}] [expr {$y+$py}]
    paint polycont [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    paint locali [expr {$x-$lx}] [expr {$y-$ly}] [expr {$x+$lx}] [expr {$y+$ly}]
}

# --- pins ------------------------------------------------------------------
# A signal pin on li1: the rectangle x1 y1 x2 y2 is painted on li1 and is
# the pin shape.  It must hold at least one access point: an hd li1 track
# crossing (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) with room for an mcon.
proc nw::pin {name dir x1 y1 x2 y2} {
    variable labels; variable width
    paint locali $x1 $y1 $x2 $y2
    set h [expr {[r mcon]/2.0}]
    set n 0
    for {set i 0} {[tx $i] < $width} {incr i} {
        for {set j 0} {[ty $j] < [r cell_h]} {incr j} {
            set x [tx $i]; set y [ty $j]
            if {$x-$h >= $x1-1e-6 && $x+$h <= $x2+1e-6 && $y-$h >= $y1-1e-6 && $y+$h <= $y2+1e-6} { incr n }
        }
    }
    if {$n < 1} { die "pin $name of $nw::cell holds no li1 track access point" }
    lappend labels [list $name locali $x1 $y1 $x2 $y2 $dir signal]
    variable pinrects
    lappend pinrects [list $name $x1 $y1 $x2 $y2]
    return $n
}
# V_REF / VPWRA: a met2 pin on met2 track column i, in the lower row, clear of
# the rail bands; dir input for a supply the cell takes, output for the V_REF
# generators that make it.  Returns the x of the track.
proc nw::supply_pin {name i use {dir input}} {
    variable labels
    set x [expr {[r m2_trk_x0] + $i*[r m2_trk_px]}]
    lassign [r supply_pin_y] y1 y2
    set h [expr {[r m2_w]/2.0}]
    paint metal2 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
    lappend labels [list $name metal2 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 $dir $use]
    return $x
}

# --- rectangle arithmetic for the implant and well plans --------------------
proc nw::rect_minus {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} { return [list $a] }
    set out {}
    if {$by1 > $ay1} { lappend out [list $ax1 $ay1 $ax2 $by1] }
    if {$by2 < $ay2} { lappend out [list $ax1 $by2 $ax2 $ay2] }
    set my1 [expr {max($ay1,$by1)}]; set my2 [expr {min($ay2,$by2)}]
    if {$bx1 > $ax1} { lappend out [list $ax1 $my1 $bx1 $my2] }
    if {$bx2 < $ax2} { lappend out [list $bx2 $my1 $ax2 $my2] }
    return $out
}
proc nw::rects_minus {as bs} {
    foreach b $bs {
        set n {}
        foreach a $as { lappend n {*}[rect_minus $a $b] }
        set as $n
    }
    return $as
}
proc nw::hint_str {rects} {
    set s {}
    foreach r $rects { foreach v $r { lappend s [fmt $v]um } }
    return [join $s " "]
}

# --- abutment rules of the template, on the cell being drawn ---------------
# Is any of `layers` inside the box (um)?  The box is shrunk by 0.005 so that
# shapes merely touching it do not count.
proc nw::any_in {layers x1 y1 x2 y2} {
    set e 0.005
    box [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y2-$e}]
    foreach l $layers {
        select clear; select area $l
        set hit [llength [lindex [what -list] 0]]
        select clear
        if {$hit} { return 1 }
    }
    return 0
}
# Where (bounding box in um) the shapes of `layers` inside the box are.
proc nw::where_in {layers x1 y1 x2 y2} {
    set e 0.005
    box [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y2-$e}]
    select clear
    foreach l $layers { select more area $l }
    set b [select bbox]
    select clear
    if {[llength $b] != 4} { return "?" }
    set s [nw::dmn_scale]
    return "([fmt [expr {[lindex $b 0]*$s}]], [fmt [expr {[lindex $b 1]*$s}]])-([fmt [expr {[lindex $b 2]*$s}]], [fmt [expr {[lindex $b 3]*$s}]])"
}
proc nw::dmn_scale {} { return [expr {[lindex [tech lambda] 0]*0.01/[lindex [tech lambda] 1]}] }
# The template's abutment rules checked on the drawn layers (the same rules
# as checks/tmplchk.tcl checks on the GDS); returns a list of messages.
#  - poly contact licon within pc_side of a side (its NPC, npc_encl around
#    it, would come closer than npc_side to an hd neighbour's NPC);
#  - met2 / via1 / met3 / via2 within rail_band of a rail's centre line;
#  - an lvt gate whose lvtn (0.18 around it) comes within vt_edge of any
#    edge; an hvt gate whose hvtp comes within vt_side of a side where hd
#    neighbours bring hvtp (hd_hvtp_y), or within vt_edge of any edge.
proc nw::abut_violations {} {
    variable width
    set w $width; set H [r cell_h]
    set out {}
    set ps [r pc_side]
    foreach {x1 x2 s} [list -1 $ps left [expr {$w-$ps}] [expr {$w+1}] right] {
        if {[any_in polycont $x1 -1 $x2 [expr {$H+1}]]} {
            lappend out "poly contact within $ps of the $s side (its NPC would come within [r npc_side] of an hd neighbour's, npc.2)"
        }
    }
    set rb [r rail_band]
    foreach y [concat [r vgnd_y] [r vpwr_y]] {
        if {[any_in {metal2 via1 metal3 via2} -1 [expr {$y-$rb}] [expr {$w+1}] [expr {$y+$rb}]]} {
            lappend out "met2/via1/met3 within $rb of the rail at y $y (a PDN via stack on the rail would short it)"
        }
    }
    set ve [expr {[r vt_edge] + 0.18}]
    foreach {x1 y1 x2 y2} [list -1 -1 $ve [expr {$H+1}]  [expr {$w-$ve}] -1 [expr {$w+1}] [expr {$H+1}] \
                                -1 -1 [expr {$w+1}] $ve  -1 [expr {$H-$ve}] [expr {$w+1}] [expr {$H+1}]] {
        if {[any_in {nfetlvt scpfethvt pfethvt} $x1 $y1 $x2 $y2]} {
            lappend out "lvt/hvt gate within $ve of an edge (its lvtn/hvtp would come within [r vt_edge] of it) at [where_in {nfetlvt scpfethvt pfethvt} $x1 $y1 $x2 $y2]"
            break
        }
    }
    set vs [expr {[r vt_side] + 0.18}]
    lassign [r hd_hvtp_y] hy1 hy2
    set ya [expr {$hy1-[r vt_side]-0.18}]; set yb [expr {$hy2+[r vt_side]+0.18}]
    foreach {x1 x2} [list -1 $vs [expr {$w-$vs}] [expr {$w+1}]] {
        if {[any_in {scpfethvt pfethvt} $x1 $ya $x2 $yb]} {
            lappend out "hvt gate within $vs of a side where hd neighbours bring hvtp to their edge (hvtp.2)"
        }
    }
    return $out
}

# --- finishing a cell: wells, implants, rails, labels, properties ----------
proc nw::cell_end {} {
    variable width; variable islands; variable labels; variable cell
    set w $width; set H [r cell_h]
    set ns [r nwell_side]
    # islands bloated by the well spacing: keep-outs of the VPWR band
    set S [r nwell_2a]
    set keep {}; set isl_boxes {}
    foreach is $islands {
        lassign $is x1 y1 x2 y2
        lappend keep [list [expr {$x1-$S}] [expr {$y1-$S}] [expr {$x2+$S}] [expr {$y2+$S}]]
        lappend isl_boxes [list $x1 $y1 $x2 $y2]
    }
    # the VPWR band must keep a strip at least nwell_1 high clear of every
    # keep-out, from edge to edge, so the neighbours' wells stay joined
    set free [list [list [r nwell_y0] [r nwell_y1]]]
    foreach k $keep {
        set nf {}
        foreach iv $free {
            lassign $iv a b
            if {[lindex $k 3] <= $a || [lindex $k 1] >= $b} { lappend nf $iv; continue }
            if {[lindex $k 1] > $a} { lappend nf [list $a [lindex $k 1]] }
            if {[lindex $k 3] < $b} { lappend nf [list [lindex $k 3] $b] }
        }
        set free $nf
    }
    set ok 0
    foreach iv $free { if {[lindex $iv 1]-[lindex $iv 0] >= [r nwell_1]-1e-6} { set ok 1 } }
    if {!$ok} { die "islands of $cell leave no VPWR well strip [r nwell_1] um high across the cell" }
    # VPWR n-well (VPB)
    set band [list [expr {-$ns}] [r nwell_y0] [expr {$w+$ns}] [r nwell_y1]]
    set well {}
    foreach r [rects_minus [list $band] $keep] {
        # arms of the band beside a keep-out narrower than the well width
        # are dropped: the neighbour's own well covers the cell edge
        if {[lindex $r 2]-[lindex $r 0] >= [r nwell_1]-1e-6} { lappend well $r }
    }
    foreach r $well { paint nwell {*}$r }
    # implants: psdm over the VPWR band (as hd), islands split into their
    # tap (nsdm) and p-diffusion (psdm) parts; nsdm everywhere else.
    set pband [list 0 [r psdm_y0] $w [r psdm_y1]]
    set psdm {}
    foreach r [rects_minus [list $pband] $keep] {
        if {[lindex $r 2]-[lindex $r 0] >= [r impl_1]-1e-6} { lappend psdm $r }
    }
    set nsdm_isl {}
    # the edge columns carry the hd psdm band whatever the islands do, so
    # that the neighbours' implants meet what they expect
    set m [r impl_1]
    lappend psdm [list 0 [r psdm_y0] $m [r psdm_y1]] [list [expr {$w-$m}] [r psdm_y0] $w [r psdm_y1]]
    set isl_boxes {}
    set e [r row_impl_edge]
    foreach is $islands {
        lassign $is x1 y1 x2 y2 side split
        # implants of an island stop where the rows above and below bring
        # their nsdm (0.19 into this cell)
        set y1 [expr {max($y1,$e)}]; set y2 [expr {min($y2,$H-$e)}]
        lappend isl_boxes [list $x1 $y1 $x2 $y2]
        switch -- $side {
            left   { lappend nsdm_isl [list $x1 $y1 $split $y2]; lappend psdm [list $split $y1 $x2 $y2] }
            right  { lappend nsdm_isl [list $split $y1 $x2 $y2]; lappend psdm [list $x1 $y1 $split $y2] }
            bottom { lappend nsdm_isl [list $x1 $y1 $x2 $split]; lappend psdm [list $x1 $split $x2 $y2] }
            top    { lappend nsdm_isl [list $x1 $split $x2 $y2]; lappend psdm [list $x1 $y1 $x2 $split] }
            mid    {
                lassign $split a b
                lappend nsdm_isl [list $a $y1 $b $y2]
                lappend psdm [list $x1 $y1 $a $y2] [list $b $y1 $x2 $y2]
            }
        }
    }
    lassign [r nsdm_lo] a1 a2; lassign [r nsdm_hi] b1 b2
    if {$nw::plan eq "full"} {
        set nsdm [list [list 0 $a1 $w $a2] [list 0 $b1 $w $b2]]
    } else {
        # island plan: nsdm fills the cell but for the psdm, the islands and
        # the hd psdm band kept at both edges
        # ... and for the hd gap between the bands in the edge columns,
        # where tap cells bring nsdm of their own
        set m [r impl_1]
        set gaps [list [list 0 $a2 $m $b1] [list [expr {$w-$m}] $a2 $w $b1]]
        set nsdm [rects_minus [list [list 0 $a1 $w $b2]] [concat $psdm $isl_boxes $gaps]]
        # the hd gap between nsdm and psdm at the cell edges is not needed
    }
    set nsdm [concat $nsdm $nsdm_isl]
    # (implant widths and spacings of the merged shapes are checked by the
    # kit's KLayout deck on every cell between taps and in the abutment array)
    # no li1 within li_edge of the top and bottom edges: the hd rows across
    # the VGND rails run li1 rails 0.085 into this cell
    foreach yy [list [list -1 [r li_edge]] [list [expr {$H-[r li_edge]}] [expr {$H+1}]]] {
        box -1 [lindex $yy 0] [expr {$w+1}] [lindex $yy 1]
        select clear; select area locali
        set hit [llength [lindex [what -list] 0]]
        select clear
        if {$hit} { die "li1 within [r li_edge] of the top or bottom edge of $cell (y [join $yy ..]); join VGND with nw::to_rail" }
    }
    # the abutment rules (see the rule table): poly contacts (their NPC) off
    # the sides, nothing a PDN via stack could touch in the rail bands, lvt /
    # hvt implants off the edges
    foreach v [abut_violations] { die "$cell: $v" }
    # every signal pin keeps an access point a router can use: an mcon there
    # with its met1 pad (0.29 um square, either orientation) stays met1
    # spacing away from all met1 of the cell (rails included)
    variable pinrects
    set h [expr {[r mcon]/2.0}]
    set reach [expr {$h + [r m1_encl_mcon_e] + [r m1_2]}]
    foreach pr $pinrects {
        lassign $pr name x1 y1 x2 y2
        set free 0
        for {set i 0} {[tx $i] < $w} {incr i} {
            for {set j 0} {[ty $j] < $H} {incr j} {
                set x [tx $i]; set y [ty $j]
                if {!($x-$h >= $x1-1e-6 && $x+$h <= $x2+1e-6 && $y-$h >= $y1-1e-6 && $y+$h <= $y2+1e-6)} continue
                box [expr {$x-$reach}] [expr {$y-$reach}] [expr {$x+$reach}] [expr {$y+$reach}]
                select clear; select area metal1
                if {![llength [lindex [what -list] 0]]} { incr free }
                select clear
            }
        }
        if {!$free} { die "pin $name of $cell: no access point clear of met1 (a router's mcon + met1 pad there would break met1 spacing)" }
    }
    # rails: met1 0.48 only.  No li1 rails: devices reach a rail through an
    # li1 stub and an mcon (nw::to_rail), which keeps the li1 near the rails
    # free for the cell's own wiring.
    set rw [expr {[r rail_w]/2.0}]
    foreach y [r vgnd_y] { paint metal1 0 [expr {$y-$rw}] $w [expr {$y+$rw}] }
    set y [r vpwr_y]
    paint metal1 0 [expr {$y-$rw}] $w [expr {$y+$rw}]
    # a pwell marker for the VNB label (the substrate), in the lower-left
    # corner where neither an island nor the VPWR well can be
    paint pwell 0.05 0.05 0.45 0.3
    # labels
    set lid 0
    set plist {}
    foreach l $labels { lappend plist $l }
    lappend plist [list VGND metal1 0 [expr {-$rw}] $w $rw inout ground]
    lappend plist [list VGND metal1 0 [expr {$H-$rw}] $w [expr {$H+$rw}] inout ground]
    lappend plist [list VPWR metal1 0 [expr {$y-$rw}] $w [expr {$y+$rw}] inout power]
    # VPB: the widest full-width piece of the VPWR well
    set best {}
    foreach r $well { if {[lindex $r 0] <= 0 && [lindex $r 2] >= $w && ($best eq "" || [lindex $r 3]-[lindex $r 1] > [lindex $best 3]-[lindex $best 1])} { set best $r } }
    if {$best eq ""} { die "no full-width VPWR well piece in $cell" }
    lappend plist [list VPB nwell {*}$best inout power]
    lappend plist [list VNB pwell 0.05 0.05 0.45 0.3 inout ground]
    set seen [dict create]
    foreach l $plist {
        lassign $l name layer x1 y1 x2 y2 dir use
        set class [expr {$dir eq "input" ? "input" : ($dir eq "output" ? "output" : "inout")}]
        box $x1 $y1 $x2 $y2
        label $name FreeSans 0.1um 0 0 0 c $layer
        if {![dict exists $seen $name]} {
            dict set seen $name [incr lid]
            port $name make $lid
            port $name class $class
            port $name use $use
        } else {
            # a second shape of the same pin (VGND): the box holds only it
            select clear
            select area label
            port make [dict get $seen $name]
            port class $class
            port use $use
            select clear
        }
    }
    property FIXED_BBOX "0um 0um [fmt $w]um [fmt $H]um"
    property LEFclass "CORE"
    property LEFsite [r site_name]
    property LEFsymmetry "X Y"
    variable hintvals [dict create MASKHINTS_NSDM $nsdm MASKHINTS_PSDM $psdm]
    property MASKHINTS_NSDM [hint_str $nsdm]
    property MASKHINTS_PSDM [hint_str $psdm]
}

# Every port of the schematic is a pin of the layout and the other way round.
proc nw::check_ports {} {
    variable labels; variable ports; variable cell
    set have {VGND VPWR VPB VNB}
    foreach l $labels { lappend have [lindex $l 0] }
    set have [lsort -unique $have]
    set want [lsort -unique $ports]
    if {$have ne $want} { die "pins of $cell layout ($have) differ from its schematic ($want)" }
}

# Save the current cell as build/mag/<cell>.mag.  Magic's `save` drops the
# values of the MASKHINTS_* properties, so they are written into the .mag
# afterwards, in its internal units (taken from its magscale line).
proc nw::save_mag {builddir} {
    variable cell; variable hintvals
    set builddir [file normalize $builddir]
    file mkdir $builddir/mag
    set here [pwd]
    cd $builddir/mag
    select top cell
    save $cell
    cd $here
    set f $builddir/mag/$cell.mag
    set fh [open $f]; set txt [read $fh]; close $fh
    if {![regexp {magscale (\d+) (\d+)} $txt -> m1 m2]} { die "no magscale in $f" }
    # um -> internal units: 1 lambda = 10 nm, internal = lambda * m1 / m2
    set per_um [expr {100.0 * $m2 / $m1}]
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^string (MASKHINTS_\w+)\s*$} $line -> k] && [dict exists $hintvals $k]} {
            set vals {}
            foreach v [concat {*}[dict get $hintvals $k]] { lappend vals [expr {round($v*$per_um)}] }
            set line "string $k [join $vals { }]"
        }
        lappend out $line
    }
    set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
}

# GDS and LEF of a saved cell, read back from its .mag (so that what is
# checked is what was saved).
proc nw::write_gds_lef {builddir cellname} {
    set builddir [file normalize $builddir]
    foreach d {gds lef} { file mkdir $builddir/$d }
    set here [pwd]
    cd $builddir/mag
    load $cellname -silent
    select top cell
    gds write $builddir/gds/$cellname.gds
    lef write $builddir/lef/$cellname.lef -pinonly
    cd $here
    # Magic writes NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (and ignored
    # or warned about by the readers): drop it
    set f $builddir/lef/$cellname.lef
    set fh [open $f]; set txt [read $fh]; close $fh
    regsub -line {^\s*NOWIREEXTENSIONATPIN\s+\S+\s*;\s*\n} $txt {} txt
    if {$nw::status ne ""} { set txt "# $cellname: $nw::status\n$txt" }
    set fh [open $f w]; puts -nonewline $fh $txt; close $fh
}

# --- ssd_fa cells: a p-diffusion that steps down in width ------------------
# ssd_fa_sum_1 / ssd_fa_carry_1 (and their ssdv_ twins): the precharge pFET
# MPC (W 1.0) and the keeper MPK (W 0.42) share their drain contact in one
# island.  nw::stack draws one width only; this proc continues a wider stack
# with a narrower series stack past the wider one's last contact column, in
# one diffusion that steps down in width there.
#   key    the wider stack's last terminal (e.g. MPC.d).  Draw that stack
#          with -endext {x -0.02}, so that its diffusion ends 0.04 (the
#          licon enclosure) past that contact column.
#   yb     bottom of the narrower diffusion; it must lie inside the wider
#          one's y range, over at least one of that column's contacts.
#   items  {dev net dev net ...}: the devices and nodes that follow the
#          shared node, as in nw::stack (all of one width from the schematic).
# The first narrow gate keeps poly-to-diffusion 0.075 (poly.4) from the end
# of the wider diffusion; a gate contact beside that diffusion must keep
# pc_pdiff from it (nw::gate with a sideways jog).  Records terminals as
# nw::stack does; returns the right edge of the narrow diffusion.
proc nw::ssdfa_step {key yb items} {
    variable kinds; variable model2kind; variable term
    lassign [T $key] cx l1 l2 net0
    set devs {}; set nets [list $net0]
    foreach {d n} $items { lappend devs $d; lappend nets $n }
    if {[llength $devs] < 1 || [llength $nets] != [llength $devs]+1} { die "ssdfa_step $items: need dev net dev net ..." }
    lassign [same_kind $devs ssdfa_step] K W fets; array set fet $fets
    set yt [expr {$yb+$W}]
    if {$yb < $l1 - 1e-6 || $yt > $l2 + 1e-6} { die "ssdfa_step in $nw::cell: narrow diffusion $yb..$yt is not beside the contacts of $key" }
    set c [r licon]; set lg [r licon_gate]; set e [r diff_encl_lic]
    set ys [contacts_y $yb $yt]
    # end of the wider diffusion, first gate 0.075 beyond it
    set xw [expr {$cx + $c/2.0 + 0.04}]
    set x [expr {$xw + 0.075}]
    paint [dict get $K diff] [expr {$cx - $c/2.0}] $yb $x $yt
    set term([lindex $devs 0].[side_of [lindex $devs 0] $net0]) [T $key]
    set n [llength $nets]
    for {set i 1} {$i < $n} {incr i} {
        set d [lindex $devs $i-1]
        set L [devp $d l]
        paint $fet($d) $x $yb [expr {$x+$L}] $yt
        paint poly $x [expr {$yb-[r poly_endcap]}] [expr {$x+$L}] $yb
        paint poly $x $yt [expr {$x+$L}] [expr {$yt+[r poly_endcap]}]
        set term($d.g) [list [expr {$x+$L/2.0}] [expr {$yb-[r poly_endcap]}] [expr {$yt+[r poly_endcap]}] $x [expr {$x+$L}]]
        set term($d.yd) [list $yb $yt]
        set x [expr {$x+$L}]
        set net [lindex $nets $i]
        set last [expr {$i == $n-1}]
        if {[string index $net 0] ne "~"} {
            set hi [expr {$last ? $e : $lg}]
            set ccx [expr {$x+$lg+$c/2.0}]
            set xr [expr {$x+$lg+$c+$hi}]
            paint [dict get $K diff] $x $yb $xr $yt
            foreach y $ys { paint [dict get $K diffc] [expr {$ccx-$c/2}] [expr {$y-$c/2}] [expr {$ccx+$c/2}] [expr {$y+$c/2}] }
            set la [expr {[lindex $ys 0]-$c/2-[r li_ext]}]; set lb [expr {[lindex $ys end]+$c/2+[r li_ext]}]
            paint locali [expr {$ccx-$c/2}] $la [expr {$ccx+$c/2}] $lb
            set rec [list $ccx $la $lb $net]
            set term($d.[side_of $d $net]) $rec
            if {!$last} { set term([lindex $devs $i].[side_of [lindex $devs $i] $net]) $rec }
            set term($net@[fmt $ccx]) $rec
            set x $xr
        } else {
            if {$last} { die "ssdfa_step: the last node must be contacted in $nw::cell" }
            lassign [split [string range $net 1 end] /] nn len
            if {$len eq ""} { set len [r poly_2] }
            side_of $d $nn; side_of [lindex $devs $i] $nn
            paint [dict get $K diff] $x $yb [expr {$x+$len}] $yt
            set x [expr {$x+$len}]
        }
    }
    return $x
}
