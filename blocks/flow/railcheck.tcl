# Rail check of a placed DEF: every double-height (SITE nw_dbl) instance must
# sit with its VGND / VPWR / VGND met1 rails on hd rails of the same net.
#
#   tclsh blocks/flow/railcheck.tcl [-map DEFNET=PIN,...] DEF HD_TECH_LEF CELL_LEF...
#
# OpenROAD's check_placement, check_power_grid and the router do not check
# this: a double-height cell whose LEF names a single-height site is placed
# one hd row off with its rails on the wrong nets, and pdngen's followpins,
# left to follow the double rows, put VPWR on every second VGND rail, both
# with 0 router violations (blocks/README.md, "OpenROAD traps").
# Checked here, from the DEF and the LEFs:
#   rows  : the unithd rows give the hd rail map (N: VGND at y, VPWR at
#           y+h; FS: VPWR at y, VGND at y+h); adjacent rows must agree.
#   pdn   : every met1 FOLLOWPIN of VPWR/VGND lies on an hd rail of its own
#           net (catches pdngen following the double rows).
#   each double-height instance:
#     - its master is SITE nw_dbl and twice the hd row height;
#     - its origin is on an nw_dbl row (same y, on the site grid, inside
#       the row) and two unithd rows lie under it;
#     - every full-width met1 rail of its VGND/VPWR pins, placed with the
#       instance's orientation, lands on an hd rail of the same net, with
#       the same width, and the rails read VGND, VPWR, VGND bottom to top;
#     - a FOLLOWPIN of the same net covers each of its rails over the
#       whole cell width, and no FOLLOWPIN of another net touches them.
# Prints one line per instance; exits 1 on any error, 2 on bad input.
# a Tcl error in this script is "could not check" (exit 2), never a finding
if {![info exists ::nw_guarded]} {
    set ::nw_guarded 1
    if {[catch {source [info script]} e]} { puts stderr "railcheck: internal error: $e"; exit 2 }
    exit 0
}

proc usage {} { puts stderr "usage: tclsh railcheck.tcl \[-map DEFNET=PIN,...\] DEF HD_TECH_LEF CELL_LEF..."; exit 2 }
# -map: the DEF's supply nets by the cell pins they serve (ORFS names them
# VDD/VSS: -map VDD=VPWR,VSS=VGND)
set netmap [dict create]
if {[lindex $argv 0] eq "-map"} {
    foreach kv [split [lindex $argv 1] ,] {
        if {![regexp {^(\S+)=(VPWR|VGND)$} $kv -> a b]} usage
        dict set netmap $a $b
    }
    set argv [lrange $argv 2 end]; set argc [llength $argv]
}
if {$argc < 3} usage
lassign $argv deffile techlef
set leffiles [lrange $argv 2 end]
foreach f [concat $deffile $techlef $leffiles] {
    if {![file readable $f]} { puts stderr "railcheck: cannot read $f"; exit 2 }
}
set errors 0
proc err {msg} { global errors; incr errors; puts "railcheck: ERROR: $msg" }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ------------------------------------------------------------------ LEF
# sites: name -> {w h}; macros: name -> dict {site w h rails {{net y0 y1 x0 x1}...}}
set sites [dict create]
set macros [dict create]
proc parse_lef {file} {
    global sites macros
    set site ""; set macro ""; set pin ""; set layer ""
    foreach line [split [slurp $file] \n] {
        set w [string trim $line]
        if {$macro eq "" && [regexp {^SITE\s+(\S+)$} $w -> s]} { set site $s; continue }
        if {$site ne ""} {
            if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)} $w -> sw sh]} { dict set sites $site [list $sw $sh] }
            if {[regexp "^END\\s+$site\$" $w]} { set site "" }
            continue
        }
        if {[regexp {^MACRO\s+(\S+)} $w -> macro]} {
            dict set macros $macro [dict create site "" w 0 h 0 rails {}]
            continue
        }
        if {$macro eq ""} continue
        if {$pin eq ""} {
            if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)} $w -> mw mh]} {
                dict set macros $macro w $mw; dict set macros $macro h $mh
            } elseif {[regexp {^SITE\s+(\S+)} $w -> s]} {
                dict set macros $macro site [string trimright $s " ;"]
            } elseif {[regexp {^PIN\s+(\S+)} $w -> pin]} {
                set layer ""
            } elseif {[regexp "^END\\s+$macro\$" $w]} {
                set macro ""
            }
            continue
        }
        if {[regexp {^LAYER\s+(\S+)} $w -> layer]} continue
        if {[regexp "^END\\s+$pin\$" $w]} { set pin ""; continue }
        if {$pin in {VGND VPWR} && $layer eq "met1" &&
            [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $w -> x0 y0 x1 y1]} {
            set m [dict get $macros $macro]
            dict lappend m rails [list $pin $y0 $y1 $x0 $x1]
            dict set macros $macro $m
        }
    }
}
foreach f [concat $techlef $leffiles] { parse_lef $f }
if {![dict exists $sites unithd]} { puts stderr "railcheck: no SITE unithd in $techlef"; exit 2 }
set hd_h [lindex [dict get $sites unithd] 1]

# ------------------------------------------------------------------ DEF
set def [slurp $deffile]
if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)} $def -> dbu]} { puts stderr "railcheck: no UNITS in $deffile"; exit 2 }
proc um2dbu {v} { global dbu; return [expr {round($v * $dbu)}] }
set hd_hd [um2dbu $hd_h]

# a DEF section by plain string search (a non-greedy regexp over the whole
# routed DEF takes minutes in Tcl)
proc section {def name} {
    set a [string first "\n$name " $def]
    if {$a < 0} { return -code error "no $name" }
    set a [string first ";" $def $a]
    set b [string first "\nEND $name" $def $a]
    if {$b < 0} { return -code error "no END $name" }
    return [string range $def [expr {$a + 1}] [expr {$b - 1}]]
}
# rows: {name site x y orient n stepx} (all before COMPONENTS)
set rows {}
set hdr [string range $def 0 [string first "\nCOMPONENTS " $def]]
foreach {- name site x y o n step} [regexp -all -inline \
        {\nROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+\d+\s+STEP\s+(\d+)} $hdr] {
    lappend rows [list $name $site $x $y $o $n $step]
}
# components
if {[catch {section $def COMPONENTS} comps]} { puts stderr "railcheck: $comps in $deffile"; exit 2 }
set insts {}
foreach st [split $comps ";"] {
    if {[regexp {^\s*-\s+(\S+)\s+(\S+).*\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $st -> n m x y o]} {
        lappend insts [list $n $m $x $y $o]
    }
}
# followpins: {net layer width x0 y0 x1 y1}
set follow {}
if {![catch {section $def SPECIALNETS} snets]} {
    foreach st [split $snets ";"] {
        if {![regexp {^\s*-\s+(\S+)} $st -> net]} continue
        # one wire per line; only FOLLOWPIN lines (an unanchored regexp -all
        # over the whole net is slow in Tcl)
        foreach line [split $st \n] {
            if {[string first FOLLOWPIN $line] < 0} continue
            if {![regexp {(?:ROUTED|NEW)\s+(\S+)\s+(\d+)\s+\+\s+SHAPE\s+FOLLOWPIN\s+\(\s*(\S+)\s+(\S+)\s*\)\s+\(\s*(\S+)\s+(\S+)\s*\)} \
                      $line -> l wd x0 y0 x1 y1]} continue
            if {$x1 eq "*"} { set x1 $x0 }
            if {$y1 eq "*"} { set y1 $y0 }
            if {[dict exists $netmap $net]} { set net [dict get $netmap $net] }
            lappend follow [list $net $l $wd $x0 $y0 $x1 $y1]
        }
    }
}

# ------------------------------------------------------------------ hd rail map
set rail [dict create]   ;# y(dbu) -> net
set nhd 0
foreach r $rows {
    lassign $r name site x y o n step
    if {$site ne "unithd"} continue
    incr nhd
    switch -- $o {
        N  { set lo VGND; set hi VPWR }
        FS { set lo VPWR; set hi VGND }
        default { err "hd row $name has orientation $o"; continue }
    }
    foreach {yy net} [list $y $lo [expr {$y + $hd_hd}] $hi] {
        if {[dict exists $rail $yy] && [dict get $rail $yy] ne $net} {
            err "hd rail at y=[expr {$yy/double($dbu)}] is [dict get $rail $yy] by one row and $net by row $name"
        }
        dict set rail $yy $net
    }
}
if {!$nhd} { err "no unithd rows in $deffile" }

# every followpin on an hd rail of its own net
set nf 0
foreach f $follow {
    lassign $f net l wd x0 y0 x1 y1
    if {$l ne "met1" || $y0 != $y1} continue
    incr nf
    if {![dict exists $rail $y0]} {
        err "FOLLOWPIN $net at y=[expr {$y0/double($dbu)}] is on no hd rail"
    } elseif {[dict get $rail $y0] ne $net} {
        err "FOLLOWPIN $net at y=[expr {$y0/double($dbu)}] lies on an hd [dict get $rail $y0] rail"
    }
}
if {!$nf} { err "no met1 FOLLOWPIN in $deffile" }

# ------------------------------------------------------------------ instances
proc place_y {o y h ly} {
    switch -- $o {
        N - FN { return [expr {$y + $ly}] }
        S - FS { return [expr {$y + $h - $ly}] }
    }
    return ""
}
proc place_x {o x w lx} {
    switch -- $o {
        N - FS { return [expr {$x + $lx}] }
        S - FN { return [expr {$x + $w - $lx}] }
    }
    return ""
}

set nchecked 0
foreach i $insts {
    lassign $i iname m x y o
    if {![dict exists $macros $m]} continue
    set md [dict get $macros $m]
    if {[dict get $md site] ne "nw_dbl"} continue
    incr nchecked
    set e0 $errors
    set w [um2dbu [dict get $md w]]; set h [um2dbu [dict get $md h]]
    if {$h != 2 * $hd_hd} { err "$iname ($m): height [dict get $md h] is not two hd rows" }
    if {$o ni {N FS S FN}} { err "$iname ($m): orientation $o"; continue }
    # on an nw_dbl row
    set onrow ""
    foreach r $rows {
        lassign $r rname site rx ry ro n step
        if {$site ne "nw_dbl" || $ry != $y} continue
        if {$x < $rx || $x + $w > $rx + $n * $step || ($x - $rx) % $step} continue
        set onrow $rname
    }
    if {$onrow eq ""} { err "$iname ($m) at ([expr {$x/double($dbu)}], [expr {$y/double($dbu)}]): origin on no nw_dbl row / site" }
    foreach yy [list $y [expr {$y + $hd_hd}]] {
        set under 0
        foreach r $rows {
            lassign $r rname site rx ry ro n step
            if {$site eq "unithd" && $ry == $yy && $x >= $rx && $x + $w <= $rx + $n * $step} { set under 1 }
        }
        if {!$under} { err "$iname ($m): no unithd row at y=[expr {$yy/double($dbu)}] under it" }
    }
    # rails of the master, placed
    set placed {}
    foreach rr [dict get $md rails] {
        lassign $rr net ly0 ly1 lx0 lx1
        if {$lx0 > 0 || $lx1 < [dict get $md w]} continue   ;# only full-width rails
        set a [place_y $o $y $h [um2dbu $ly0]]; set b [place_y $o $y $h [um2dbu $ly1]]
        set yc [expr {($a + $b) / 2}]; set wd [expr {abs($b - $a)}]
        lappend placed [list $yc $net $wd]
    }
    set placed [lsort -integer -index 0 $placed]
    set seq {}
    foreach p $placed { lappend seq [lindex $p 1] }
    if {$seq ne {VGND VPWR VGND}} { err "$iname ($m): rails bottom to top read {$seq}, not {VGND VPWR VGND}" }
    set ylist {}
    foreach p $placed {
        lassign $p yc net wd
        lappend ylist [expr {$yc/double($dbu)}]
        if {$yc < $y || $yc > $y + $h} { err "$iname ($m): $net rail at y=[expr {$yc/double($dbu)}] outside the cell" }
        if {![dict exists $rail $yc]} {
            err "$iname ($m): $net rail at y=[expr {$yc/double($dbu)}] is on no hd rail"
            continue
        }
        if {[dict get $rail $yc] ne $net} {
            err "$iname ($m): $net rail at y=[expr {$yc/double($dbu)}] lies on an hd [dict get $rail $yc] rail"
        }
        # PDN: followpins at that height
        set cover 0
        foreach f $follow {
            lassign $f fnet l fwd fx0 fy0 fx1 fy1
            if {$l ne "met1" || $fy0 != $yc} continue
            if {$fnet ne $net} { err "$iname ($m): a $fnet FOLLOWPIN runs on its $net rail at y=[expr {$yc/double($dbu)}]"; continue }
            if {$fwd != $wd} { err "$iname ($m): $net rail width [expr {$wd/double($dbu)}] differs from the FOLLOWPIN's [expr {$fwd/double($dbu)}]" }
            if {min($fx0,$fx1) <= $x && max($fx0,$fx1) >= $x + $w} { set cover 1 }
        }
        if {!$cover} { err "$iname ($m): no $net FOLLOWPIN covers its rail at y=[expr {$yc/double($dbu)}]" }
    }
    puts [format "railcheck: %-4s %s (%s) at (%g, %g) %s row %s rails %s at y=%s" \
        [expr {$errors == $e0 ? "ok" : "BAD"}] $iname $m [expr {$x/double($dbu)}] [expr {$y/double($dbu)}] \
        $o [expr {$onrow eq "" ? "-" : $onrow}] [join $seq -] [join $ylist ,]]
}
if {!$nchecked} { puts "railcheck: note: no double-height (SITE nw_dbl) instance in $deffile" }
puts "railcheck: $nchecked double-height instances, $nf followpins, $errors errors"
exit [expr {$errors ? 1 : 0}]
