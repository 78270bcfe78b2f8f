# newswing in OpenROAD: procs shared by the block flow (blocks/flow/pnr.tcl)
# and the ORFS hooks (blocks/orfs/*.tcl).  Source it inside openroad.
#
#   nw::masters                 names of the loaded masters on SITE nw_dbl
#   nw::insts                   dbInsts of those masters
#   nw::vref_nets               dbNets on any V_REF pin of a newswing instance
#   nw::dont_touch              dont_touch on every newswing instance, V_REF /
#                               VPWRA net and non-clock signal net on their
#                               pins (the resizer and buffer removal then
#                               leave them alone)
#   nw::wrap_cts                clock_tree_synthesis lifts the instance
#                               dont_touch of clocked newswing cells while
#                               it runs (else ODB-0370 on their CLK pins)
#   nw::hide_dbl_rows           destroy the nw_dbl rows, return what restores them
#   nw::restore_rows SAVED      recreate them
#   nw::hidden SCRIPT           run SCRIPT with the nw_dbl rows hidden, then
#                               restore them (wrap tapcell and pdngen in it:
#                               the rail trap, else VPWR followpins on every
#                               second VGND rail and taps in double rows)
#   nw::connect_supplies PWR GND  global connections VPWR/VPB -> PWR,
#                               VGND/VNB -> GND (V_REF/VPWRA stay signal nets)
#   nw::pdn_grid PITCH OFFSET ?PWR GND? ?{P5 O5}?  define met1 followpins +
#                               met4 straps (+ met5 straps)
#   nw::pdn PITCH OFFSET ?PWR GND?  the same (met1 + met4) and pdngen
# Order matters: global_connect skips instances marked dont_touch (ODB-0383),
# so connect the supplies first, then nw::dont_touch.
#   nw::supply_signal_nets      V_REF / VPWRA nets (and the VPWRA terms of the
#                               masters) made SIGNAL (routed
#                               to their driver / block pin by the router)
#   nw::count_masters           dict master -> count of newswing instances
namespace eval nw { variable lifted {} }

proc nw::masters {} {
    set l {}
    foreach lib [[ord::get_db] getLibs] {
        foreach m [$lib getMasters] {
            set s [$m getSite]
            if {$s ne "NULL" && [$s getName] eq "nw_dbl"} { lappend l [$m getName] }
        }
    }
    return $l
}

proc nw::insts {} {
    set ms [nw::masters]
    set l {}
    foreach i [[ord::get_db_block] getInsts] {
        if {[[$i getMaster] getName] in $ms} { lappend l $i }
    }
    return $l
}

proc nw::count_masters {} {
    set d [dict create]
    foreach i [nw::insts] { dict incr d [[$i getMaster] getName] }
    return $d
}

proc nw::vref_nets {} {
    set nets {}
    foreach i [nw::insts] {
        foreach it [$i getITerms] {
            if {[[$it getMTerm] getName] ni {V_REF VPWRA}} continue
            set n [$it getNet]
            if {$n ne "NULL" && $n ni $nets} { lappend nets $n }
        }
    }
    return $nets
}

# the clock pins of newswing cells (domino CLK, ssd_clkdly_1 CLK/CLKD): their
# nets belong to the clock tree
set nw::clock_pins {CLK CLKD}

# dont_touch: every newswing instance, every V_REF/VPWRA net, and every other
# signal net on a newswing pin except the clock nets.  The nets too, because
# the resizer stops with RSZ-3006 ("Load pin ... is dont_touch. Cannot insert
# a buffer") when it wants to buffer a net with a dont_touch load; and a
# reduced-swing net must never get an hd buffer anyway.
proc nw::dont_touch {} {
    set ni 0; set nn 0
    set nets {}
    foreach i [nw::insts] {
        $i setDoNotTouch 1; incr ni
        foreach it [$i getITerms] {
            set n [$it getNet]
            if {$n eq "NULL" || [$n getSigType] in {POWER GROUND}} continue
            if {[[$it getMTerm] getName] in $nw::clock_pins} continue
            if {$n ni $nets} { lappend nets $n }
        }
    }
    foreach n [nw::vref_nets] { if {$n ni $nets} { lappend nets $n } }
    foreach n $nets { $n setDoNotTouch 1; incr nn }
    puts "newswing: dont_touch on $ni newswing instances and $nn nets (V_REF/VPWRA and signal nets on their pins, clock nets excepted)"
    return [list $ni $nn]
}

# Reduced-swing pins from a newswing Liberty file: {cell pin ...} of every
# pin with input_signal_level / output_signal_level (the Liberty is the one
# place that says which pins swing to V_REF - Vthn only)
proc nw::rs_pins {libfile} {
    set fh [open $libfile]; set t [read $fh]; close $fh
    set l {}
    set cell ""; set pin ""
    foreach line [split $t \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)} $line -> cell]} continue
        if {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)} $line -> pin]} continue
        if {[regexp {^\s*(input|output)_signal_level\s*:} $line] && $cell ne "" && $pin ne ""} {
            lappend l $cell $pin
        }
    }
    return [lsort -unique -stride 2 $l]
}

# dont_touch on the nets only: every V_REF/VPWRA net and every net on a
# reduced-swing pin (an hd buffer must never be put into one)
proc nw::dont_touch_nets {libfile} {
    set rs [dict create]
    foreach {c p} [nw::rs_pins $libfile] { dict set rs $c/$p 1 }
    set nets [nw::vref_nets]
    foreach i [nw::insts] {
        set m [[$i getMaster] getName]
        foreach it [$i getITerms] {
            set n [$it getNet]
            if {$n eq "NULL" || ![dict exists $rs $m/[[$it getMTerm] getName]]} continue
            if {$n ni $nets} { lappend nets $n }
        }
    }
    foreach n $nets { $n setDoNotTouch 1 }
    puts "newswing: dont_touch on [llength $nets] nets (V_REF/VPWRA and reduced-swing)"
    return [llength $nets]
}

# CTS must reconnect the CLK pins of the domino cells to its clock buffers,
# which it cannot do on a dont_touch instance (ODB-0370).  Lift the instance
# dont_touch of the clocked newswing cells around CTS only: their other nets
# stay dont_touch, so nothing else can change them meanwhile.
proc nw::cts_lift {} {
    set l {}
    foreach i [nw::insts] {
        if {![$i isDoNotTouch]} continue
        set clocked 0
        foreach p $nw::clock_pins { if {[$i findITerm $p] ne "NULL"} { set clocked 1 } }
        if {$clocked} { $i setDoNotTouch 0; lappend l $i }
    }
    set nw::lifted $l
    puts "newswing: dont_touch lifted from [llength $l] clocked instances for CTS"
}
proc nw::cts_restore {} {
    foreach i $nw::lifted { $i setDoNotTouch 1 }
    puts "newswing: dont_touch restored on [llength $nw::lifted] instances"
    set nw::lifted {}
}
# clock_tree_synthesis with the lift around it (for ORFS: install it in
# PRE_CTS_TCL; cts.tcl then calls it by its usual name)
proc nw::wrap_cts {} {
    if {[info commands ::nw::_cts] ne ""} return
    rename ::clock_tree_synthesis ::nw::_cts
    proc ::clock_tree_synthesis {args} {
        nw::cts_lift
        set rc [catch {uplevel 1 [list ::nw::_cts {*}$args]} msg opts]
        nw::cts_restore
        return -options $opts $msg
    }
}

proc nw::supply_signal_nets {} {
    # VPWRA is USE POWER in the cells' LEF (it is a supply); the router
    # takes only SIGNAL pins, so the masters' VPWRA terms become SIGNAL in
    # this database (the LEF files are not touched)
    foreach m [nw::masters] {
        set t [[[ord::get_db] findMaster $m] findMTerm VPWRA]
        if {$t ne "NULL"} { $t setSigType SIGNAL }
    }
    foreach n [nw::vref_nets] { $n setSigType SIGNAL }
}

proc nw::hide_dbl_rows {} {
    set block [ord::get_db_block]
    set saved {}
    foreach r [$block getRows] {
        if {[[$r getSite] getName] ne "nw_dbl"} continue
        lappend saved [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] \
                           [$r getDirection] [$r getSiteCount] [$r getSpacing]]
        odb::dbRow_destroy $r
    }
    return $saved
}

proc nw::restore_rows {saved} {
    set block [ord::get_db_block]
    foreach s $saved {
        lassign $s name site x y orient dir n sp
        odb::dbRow_create $block $name $site $x $y $orient $dir $n $sp
    }
}

proc nw::connect_supplies {power ground} {
    add_global_connection -net $power  -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net $power  -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net $ground -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net $ground -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
}

# Run script (in the caller's scope) with the nw_dbl rows hidden: tapcell
# must fill hd rows only, and pdngen's followpins must follow hd rows only.
# keep_dbl 1 leaves the rows in place (only to prove the rail check).
proc nw::hidden {script {keep_dbl 0}} {
    if {$keep_dbl} {
        puts "newswing: DAMAGE: double rows kept during: [string trim $script]"
        set saved {}
    } else {
        set saved [nw::hide_dbl_rows]
    }
    set rc [catch {uplevel 1 $script} msg opts]
    nw::restore_rows $saved
    return -options $opts $msg
}

# The standard-cell grid: met1 followpins on the hd rails, met4 straps
# (PITCH/OFFSET um), optionally met5 straps (MET5 {pitch offset}) as the
# sky130hd platform has them.  Define it with the double rows hidden;
# nw::pdn also runs pdngen (ORFS's pdn.tcl runs pdngen itself after PDN_TCL).
proc nw::pdn_grid {pitch offset {power VPWR} {ground VGND} {met5 {}}} {
    set_voltage_domain -name CORE -power $power -ground $ground
    define_pdn_grid -name grid -voltage_domains CORE -pins [expr {[llength $met5] ? "met5" : "met4"}]
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $pitch -offset $offset
    add_pdn_connect -grid grid -layers {met1 met4}
    if {[llength $met5]} {
        lassign $met5 p5 o5
        add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch $p5 -offset $o5
        add_pdn_connect -grid grid -layers {met4 met5}
    }
}
proc nw::pdn {pitch offset {power VPWR} {ground VGND}} {
    nw::pdn_grid $pitch $offset $power $ground
    pdngen
}
