# Deck-building helpers for the schematic-level sizing study (reports/sizing.md).
# Each deck is written to its own folder under build/sizing/ with a .spiceinit
# beside it, run with `ngspice -b`, and its .meas results parsed into a dict.

set ROOT  [file normalize [file join [file dirname [info script]] .. ..]]
# the build tree (NW_BUILD, as the Makefile sets it; default build/)
set BTREE [expr {[info exists ::env(NW_BUILD)] ? [file normalize $::env(NW_BUILD)] : "$ROOT/build"}]
set BUILD $BTREE/sizing
set VDD   1.8
# input slew: 50 ps 10-90 %, i.e. a 62.5 ps linear ramp
set RAMP  62.5p
set CLOAD 5f

# corner name -> {process temperature}
set CORNERS {
    tt_025C_1v80 {tt 25}   ss_100C_1v80 {ss 100}
    ff_n40C_1v80 {ff -40}  ss_n40C_1v80 {ss -40}  ff_100C_1v80 {ff 100}
}

# --- netlists ---------------------------------------------------------------
# Subcircuit text of CELL (comments dropped) with per-device overrides
# SIZES = {MPK {w 0.42 l 0.5 model sky130_fd_pr__pfet_01v8_hvt} ...}.
# ssdv_ cells are derived from the ssd_ schematic as scripts/ssdv_schematic.tcl does.
proc subckt {cell sizes} {
    global ROOT
    set src $cell
    regsub {^ssdv_} $cell {ssd_} src
    # a library cell's schematic, else a study-only one (char/sizing/study)
    set f $ROOT/schematics/$src.spice
    if {![file exists $f]} { set f $ROOT/char/sizing/study/$src.spice }
    set fh [open $f]; set txt [read $fh]; close $fh
    set out {}
    foreach line [split $txt \n] {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $w 0]]} {
            set dev [string range [lindex $w 0] 1 end]
            if {$cell ne $src && [string match *pfet* [lindex $w 5]]} { lset w 4 VPB }
            if {[dict exists $sizes $dev]} {
                set o [dict get $sizes $dev]
                if {[dict exists $o model]} { lset w 5 [dict get $o model] }
                foreach k {w l} {
                    if {[dict exists $o $k]} {
                        set i [lsearch -glob $w $k=*]; lset w $i $k=[dict get $o $k]
                    }
                }
            }
            set line [join $w " "]
            # m N: N parallel fingers of the given w (written as N devices)
            if {[dict exists $sizes $dev m]} {
                set l0 $line
                for {set i 2} {$i <= [dict get $sizes $dev m]} {incr i} {
                    append line "\n" [lreplace $w 0 0 [lindex $w 0]_$i]
                }
            }
        }
        lappend out [string map [list $src $cell] $line]
    }
    join $out \n
}

# instance line: map the subckt ports onto the bench nets
proc inst {cell sizes} {
    set ports [lrange [regexp -inline -line {^\.subckt\s+\S+\s+(.*)$} [subckt $cell $sizes]] 1 1]
    set map {A a B b CLK clk V_REF vref X x Y x VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    set nets {}
    foreach p [lindex $ports 0] { lappend nets [dict get $map $p] }
    return "X1 $nets $cell"
}

# --- stimulus ---------------------------------------------------------------
# PWL source from a list of {time level} steps (first step at t=0 is the start
# level); every change is a RAMP-long linear edge starting at its time.
proc pwl {name node steps} {
    global RAMP
    set pts {}; set prev ""
    foreach {t v} $steps {
        set t [sec $t]
        if {$prev eq ""} { lappend pts 0 $v } else { lappend pts $t $prev [expr {$t + [sec $RAMP]}] $v }
        set prev $v
    }
    set s [join [lmap {a b} $pts {format "%s %s" $a $b}] " "]
    return "V$name $node 0 PWL($s)"
}

# "20n" -> 2e-08
proc sec {t} {
    if {[regexp {^([-+0-9.eE]+)([pnuf]?)$} $t - x u]} {
        return [expr {$x * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $u]}]
    }
    error "bad time $t"
}

# --- decks ------------------------------------------------------------------
# write BODY (circuit + analysis + .meas) as a deck for CORNER in DIR
proc deck {dir corner body} {
    global ROOT BTREE CORNERS
    if {[dict exists $CORNERS $corner]} {
        lassign [dict get $CORNERS $corner] proc temp
    } else {
        # any kit corner name: process_temperature_VDD (the VDD is the bench's)
        regexp {^(\w\w)_(n?)(\d+)C_} $corner - proc neg temp
        set temp [scan $temp %d]; if {$neg eq "n"} { set temp [expr {-$temp}] }
    }
    file mkdir $dir
    file copy -force $BTREE/models/spiceinit $dir/.spiceinit
    set fh [open $dir/deck.spice w]
    puts $fh "* newswing sizing study, $corner\n.include $BTREE/models/$proc.spice\n.temp $temp"
    puts $fh $body
    puts $fh ".end"
    close $fh
    return $dir
}

# run decks in parallel (one ngspice each), then parse every deck's .meas lines
proc runall {dirs {jobs 8}} {
    set lst [file join [file dirname [lindex $dirs 0]] .joblist]
    set fh [open $lst w]; puts $fh [join $dirs \n]; close $fh
    if {![info exists ::env(NORUN)]} {
    exec xargs -a $lst -P $jobs -I{} sh -c "'$::env(NW_ROOT)/checks/ngspice.sh' {}/deck.spice {}/out.log || true"
    }
    set res {}
    foreach d $dirs { dict set res $d [meas $d/out.log] }
    return $res
}
proc meas {log} {
    set fh [open $log]; set txt [read $fh]; close $fh
    set r {}
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $txt] {
        dict set r [string tolower $k] $v
    }
    return $r
}
proc get {d k {dflt ""}} { if {[dict exists $d $k]} { dict get $d $k } else { set dflt } }
proc f {x {fmt %.3f}} { if {[string is double -strict $x]} { format $fmt $x } else { return "--" } }
