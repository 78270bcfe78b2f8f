# newswing domino generator: one cell from its pull-down expression, its
# hand-written schematic (devices, sizes, pins) and its family.
#
#   nw::domino <cell> <family> <expr> ?options?
#
# family  dom   plain domino, keeper, output inverter (full well plan)
#         rjb   Rjoub: output-only clamp (full well plan)
#         ssdv  small-swing domino, PMOS bodies on VPB (full well plan)
#         ssd   small-swing domino, PMOS bodies tied to their sources: two
#               n-well islands XC and YC with their own taps (island plan)
# expr    the pull-down network between the precharge node and the foot
#         (the CLK nFET), over the data inputs: & series, | parallel,
#         parentheses; in A&B, A is the device nearest the precharge node.
#         Example: (A&B)|C.
#
# The schematic is the only source of devices and sizes (it stays the LVS
# reference and is never derived from the layout).  Devices are found by
# their role in the circuit, from the names the schematics use:
#   MPC       precharge pFET (gate CLK); its drain is the precharge node
#   MPK       keeper pFET (gate = the output)
#   pull-down nFETs whose gate is an input of the expression; the foot is
#             the nFET with gate CLK; the expression must match them
#   MPO*/MNO* (dom) output inverter;  MPI*/MNI* (rjb, ssd, ssdv) output
#   stage;  MNL1* output clamp(s), MNL2* precharge clamp(s) (gate V_REF)
# Several devices of one role (MNL1A, MNL1B, ...) are fingers in parallel.
#
# Floorplan (all families): the pull-down network is one diffusion strip in
# the upper row's nFET band (nw::pdn), its gate contacts below it on the hd
# li1 tracks (they are the input pins); the rest of the circuit sits in the
# lower row (and right of the pull-down strip in the upper row).  Signals
# cross the VPWR rail on li1 (never met2: rail bands), in the "rail lane"
# under the rail, which is free because every supply connection reaches its
# rail through an mcon and a met1 strap.

namespace eval nw::dmn {
    variable pdn {}
}

# ---------------------------------------------------------------------------
# Expression: & (series) binds tighter than | (parallel).
# Tree: {lit NAME} | {ser T T ...} | {par T T ...}
proc nw::dmn::parse {s} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[&|()]} $s]
    if {[string map {" " ""} [join $toks ""]] ne [string map {" " ""} $s]} {
        nw::die "pull-down expression '$s': only names, &, |, ( and ) are allowed"
    }
    variable T $toks
    variable P 0
    set t [parse_or]
    if {$P != [llength $T]} { nw::die "pull-down expression '$s': unexpected '[lindex $T $P]'" }
    return $t
}
proc nw::dmn::peek {} { variable T; variable P; return [lindex $T $P] }
proc nw::dmn::parse_or {} {
    variable P
    set items [list [parse_and]]
    while {[peek] eq "|"} { incr P; lappend items [parse_and] }
    return [flat par $items]
}
proc nw::dmn::parse_and {} {
    variable P
    set items [list [parse_atom]]
    while {[peek] eq "&"} { incr P; lappend items [parse_atom] }
    return [flat ser $items]
}
proc nw::dmn::parse_atom {} {
    variable P; variable T
    set t [peek]
    if {$t eq "("} {
        incr P
        set e [parse_or]
        if {[peek] ne ")"} { nw::die "pull-down expression: missing )" }
        incr P
        return $e
    }
    if {[regexp {^[A-Za-z_]} $t]} { incr P; return [list lit $t] }
    nw::die "pull-down expression: unexpected '$t'"
}
proc nw::dmn::flat {kind items} {
    if {[llength $items] == 1} { return [lindex $items 0] }
    set out {}
    foreach i $items {
        if {[lindex $i 0] eq $kind} { lappend out {*}[lrange $i 1 end] } else { lappend out $i }
    }
    return [list $kind {*}$out]
}
proc nw::dmn::literals {t} {
    if {[lindex $t 0] eq "lit"} { return [list [lindex $t 1]] }
    set out {}
    foreach c [lrange $t 1 end] { lappend out {*}[literals $c] }
    return [lsort -unique $out]
}

# ---------------------------------------------------------------------------
# Devices by role.
proc nw::dmn::devs {pattern} {
    return [lsort [lmap k [array names nw::dev] {expr {[regexp "^${pattern}\$" $k] ? $k : [continue]}}]]
}
proc nw::dmn::is_n {d} { return [string match *nfet* [nw::devp $d model]] }
proc nw::dmn::is_p {d} { return [string match *pfet* [nw::devp $d model]] }
proc nw::dmn::other {d n} {
    set a [nw::devp $d d]; set b [nw::devp $d s]
    if {$a eq $n} { return $b }
    if {$b eq $n} { return $a }
    return ""
}

# Match the expression tree against the schematic's pull-down devices
# between nodes u (precharge) and v (foot drain).  Backtracking search;
# k is called with the placed tree and the set of used devices and returns
# 1 to accept.  Placed tree: {lit DEV U V} | {ser {CHILDREN} {NODES}} |
# {par {CHILDREN}}.
proc nw::dmn::match {t u v used k} {
    variable cand
    switch -- [lindex $t 0] {
        lit {
            foreach d $cand {
                if {$d in $used || [nw::devp $d g] ne [lindex $t 1]} continue
                if {[other $d $u] ne $v} continue
                if {[{*}$k [list lit $d $u $v] [concat $used $d]]} { return 1 }
            }
            return 0
        }
        ser { return [match_ser [lrange $t 1 end] $u $v $used {} {} $k] }
        par { return [match_par [lrange $t 1 end] $u $v $used {} $k] }
    }
}
proc nw::dmn::match_ser {items u v used done nodes k} {
    variable cand
    if {[llength $items] == 1} {
        return [match [lindex $items 0] $u $v $used [list apply {{done nodes u v k p us} {
            {*}$k [list ser [concat $done [list $p]] [concat $nodes [list $u $v]]] $us
        } ::nw::dmn} $done $nodes $u $v $k]]
    }
    # the node after the first item: any node of an unused device
    set ns {}
    foreach d $cand { if {$d ni $used} { lappend ns [nw::devp $d d] [nw::devp $d s] } }
    foreach m [lsort -unique $ns] {
        if {$m eq $u || $m eq $v || $m in $nodes} continue
        set ok [match [lindex $items 0] $u $m $used [list apply {{rest v done nodes u m k p us} {
            nw::dmn::match_ser $rest $m $v $us [concat $done [list $p]] [concat $nodes [list $u]] $k
        } ::nw::dmn} [lrange $items 1 end] $v $done $nodes $u $m $k]]
        if {$ok} { return 1 }
    }
    return 0
}
proc nw::dmn::match_par {items u v used done k} {
    if {![llength $items]} { return [{*}$k [list par $done] $used] }
    return [match [lindex $items 0] $u $v $used [list apply {{rest u v done k p us} {
        nw::dmn::match_par $rest $u $v $us [concat $done [list $p]] $k
    } ::nw::dmn} [lrange $items 1 end] $u $v $done $k]]
}

# Euler-style layout of a placed tree from node s: returns {seq end}, seq
# being {net dev net dev ... net}, with "|" where the diffusion must break
# (the walk cannot continue from where it stands).
proc nw::dmn::lay {p s} {
    switch -- [lindex $p 0] {
        lit {
            lassign $p - d u v
            set o [expr {$s eq $u ? $v : $u}]
            return [list [list $s $d $o] $o]
        }
        ser {
            lassign $p - ch nodes
            set n [llength $ch]
            set pairs {}
            if {$s eq [lindex $nodes end]} {
                set ch [lreverse $ch]
                for {set i $n} {$i > 0} {incr i -1} { lappend pairs [lindex $nodes $i] [lindex $nodes $i-1] }
            } else {
                for {set i 0} {$i < $n} {incr i} { lappend pairs [lindex $nodes $i] [lindex $nodes $i+1] }
            }
            set seq [list $s]; set pos $s
            foreach c $ch {a b} $pairs {
                if {$pos ne $a} { lappend seq | $a; set pos $a }
                lassign [lay $c $a] sub e
                lappend seq {*}[lrange $sub 1 end]
                set pos $e
            }
            return [list $seq $pos]
        }
        par {
            lassign $p - ch
            # the ends of a parallel group are those of its first branch
            set f [lindex $ch 0]
            set ends [ends $f]
            set o [expr {$s eq [lindex $ends 0] ? [lindex $ends 1] : [lindex $ends 0]}]
            set seq [list $s]; set pos $s
            foreach c $ch {
                lassign [lay $c $pos] sub e
                lappend seq {*}[lrange $sub 1 end]
                set pos $e
            }
            return [list $seq $pos]
        }
    }
}
proc nw::dmn::ends {p} {
    switch -- [lindex $p 0] {
        lit { return [lrange $p 2 3] }
        ser { return [list [lindex $p 2 0] [lindex $p 2 end]] }
        par { return [ends [lindex $p 1 0]] }
    }
}

# The pull-down network of the cell: match expr, lay it out.  Returns a dict
#   pre, nf, foot, seq (VGND foot NF ... with | breaks), lits, devs
proc nw::dmn::pdn_plan {expr} {
    variable cand
    set t [parse $expr]
    set lits [literals $t]
    if {![info exists nw::dev(MPC)]} { nw::die "$nw::cell: no precharge device MPC in the schematic" }
    set pre [nw::devp MPC d]
    set foot {}
    set cand {}
    foreach d [array names nw::dev] {
        if {![is_n $d]} continue
        set g [nw::devp $d g]
        if {$g eq "CLK" && "VGND" in [list [nw::devp $d d] [nw::devp $d s]]} { lappend foot $d; continue }
        if {$g in $lits} { lappend cand $d }
    }
    if {[llength $foot] != 1} { nw::die "$nw::cell: expected one foot nFET (gate CLK, source VGND), found [llength $foot]" }
    set foot [lindex $foot 0]
    set nf [other $foot VGND]
    set cand [lsort $cand]
    variable placed {}
    set ok [match $t $pre $nf {} [list apply {{n p us} {
        if {[llength $us] != $n} { return 0 }
        set ::nw::dmn::placed $p
        return 1
    }} [llength $cand]]]
    if {!$ok} {
        nw::die "$nw::cell: the pull-down expression '$expr' does not match the schematic's pull-down devices ([join $cand { }]) between $pre and $nf"
    }
    lassign [lay $placed $nf] seq
    set seq [concat [list VGND $foot] $seq]
    return [dict create pre $pre nf $nf foot $foot seq $seq lits $lits devs [concat $foot $cand]]
}

# ---------------------------------------------------------------------------
# The pull-down strip, drawn in the upper row's nFET band from gate track i0.
# Gates sit on the hd li1 tracks (x = 0.23 + 0.46 i), so every gate contact
# (poly pad below the strip, alternately at y 3.91 and 3.23, on hd track
# crossings) is an input pin with its access point; contacted nodes sit
# half-way between gates.  The left end is VGND (to its rail); nets with
# more than one contact are joined on an li1 lane below the strip or on a
# met1 lane through the contacts; the precharge node leaves on li1 (the
# "riser") at its right end, at a break, or from the met1 lane's right end.
# Returns a dict: pads {lit {{x y} ...}}, clk {x y}, riser {x y}, xend
# (right end of everything drawn), gates {dev x}, lo/hi (pad levels).
proc nw::dmn::pdn_draw {plan i0 {opts {}}} {
    set seq [dict get $plan seq]
    set pre [dict get $plan pre]
    set devs [dict get $plan devs]
    set W [nw::devp [lindex $devs 0] w]
    foreach d $devs { if {abs([nw::devp $d w]-$W) > 1e-9} { nw::die "$nw::cell: pull-down devices of different widths ($d)" } }
    # an lvt pull-down keeps its lvtn (0.18 around the gate) vt_edge from
    # the top edge, where a cell flipped across the VGND rail may bring lvtn
    # of its own (tech/template.tcl); the strip moves down to stay there
    set yt [dict get [dict merge {yt 5.205} $opts] yt]
    set lvt 0
    foreach d $devs { if {[string match *_lvt [nw::devp $d model]]} { set lvt 1 } }
    if {$lvt} { set yt [expr {[nw::r cell_h] - [nw::r vt_edge] - 0.18}] }
    set yb [expr {$yt - $W}]
    if {$yb < [nw::r nwell_y1] + [nw::r ndiff_nwell] - 1e-6} {
        nw::die "$nw::cell: pull-down W $W too wide for the upper nFET band (lvt: diffusion $yb..$yt, the VPWR well ends at [nw::r nwell_y1])"
    }
    set yc [nw::snap [expr {($yb+$yt)/2.0}]]
    set c [expr {[nw::r licon]/2.0}]
    # li1 lane below the strip, 0.17 clear of the contacts' li1
    set ylane [expr {$yc - $c - [nw::r li_ext] - [nw::r li_2] - [nw::r li_w]/2.0}]
    # pad levels on hd track rows: low = highest track row whose pad li1
    # keeps li_2 below the lane (or pc_diff below the strip), high = 2 rows below
    set j 20
    while {[nw::ty $j] + $c + [nw::r li_ext] > $ylane - [nw::r li_w]/2.0 - [nw::r li_2] + 1e-6
           || [nw::ty $j] + $c > $yb - [nw::r pc_diff] + 1e-6} { incr j -1 }
    set lo [nw::ty $j]; set hi [nw::ty [expr {$j-2}]]
    # occurrences and degree of every net
    array set occ {}; array set deg {}
    foreach it $seq { if {$it ne "|" && ![info exists nw::dev($it)]} { incr occ($it) } }
    foreach d $devs { foreach t {d s} { incr deg([nw::devp $d $t]) } }
    # x of gates and contacts
    set i $i0
    set gx {}; set cols {}
    set n [llength $seq]
    set k 0
    set segs {}; set segstart ""
    set prevg ""
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $seq $k]
        if {$it eq "|"} continue
        if {[info exists nw::dev($it)]} {
            # a gate: the next free track (one more between a standard and
            # an lvt gate: lvtn keeps 0.415 from a standard FET, lvtn.3b)
            set islvt [string match *_lvt [nw::devp $it model]]
            if {[info exists lastlvt] && $lastlvt != $islvt} { incr i }
            set lastlvt $islvt
            set x [nw::tx $i]
            lappend gx $it $x
            set prevg $x
            incr i
            continue
        }
        set net $it
        set before [expr {$k > 0 ? [lindex $seq $k-1] : "|"}]
        set after  [expr {$k < $n-1 ? [lindex $seq $k+1] : "|"}]
        if {$before eq "|" && $after eq "|"} { nw::die "$nw::cell: lone node $net in the pull-down strip" }
        if {$before eq "|"} {
            # segment start: its first gate is the next track far enough
            # from the previous segment
            if {$prevg ne ""} {
                set need [expr {$prevg + 0.375 + [nw::r poly_2] + 0.06 + 0.645}]
                while {[nw::tx $i] < $need - 1e-6} { incr i }
            }
            set x [expr {[nw::tx $i] - 0.23}]
            lappend cols [list $net $x start]
            continue
        }
        if {$after eq "|" || $after eq ""} {
            set x [expr {$prevg + (($net eq $pre && $k == $n-1) ? 0.34 : 0.23)}]
            lappend cols [list $net $x end]
            continue
        }
        # between two gates
        set mid [expr {$prevg + 0.23}]
        if {$occ($net) == 1 && $deg($net) == 2 && $net ne $pre} {
            lappend cols [list $net $mid none]
        } else {
            lappend cols [list $net $mid mid]
        }
    }
    # diffusion segments
    set kinds [dict get $nw::model2kind [nw::devp [lindex $devs 0] model]]
    set fetof {}
    foreach d $devs { dict set fetof $d [dict get $nw::kinds [dict get $nw::model2kind [nw::devp $d model]] fet] }
    set cur {}
    foreach col $cols {
        lassign $col net x kind
        if {$kind eq "start"} { set x1 [expr {$x - $c - 0.06}] }
        if {$kind eq "end"} { nw::paint ndiff $x1 $yb [expr {$x + $c + 0.06}] $yt }
    }
    foreach {d x} $gx {
        set L [nw::devp $d l]
        set xl [expr {$x - $L/2.0}]; set xr [expr {$x + $L/2.0}]
        nw::paint [dict get $fetof $d] $xl $yb $xr $yt
        nw::paint poly $xl $yt $xr [expr {$yt + [nw::r poly_endcap]}]
        nw::paint poly $xl [expr {$yb - [nw::r poly_endcap]}] $xr $yb
        set nw::term($d.g) [list $x [expr {$yb - [nw::r poly_endcap]}] [expr {$yt + [nw::r poly_endcap]}] $xl $xr]
        set nw::term($d.yd) [list $yb $yt]
    }
    # contacts
    set ccols {}
    foreach col $cols {
        lassign $col net x kind
        if {$kind eq "none"} continue
        nw::paint ndiffc [expr {$x-$c}] [expr {$yc-$c}] [expr {$x+$c}] [expr {$yc+$c}]
        nw::paint locali [expr {$x-$c}] [expr {$yc-$c-[nw::r li_ext]}] [expr {$x+$c}] [expr {$yc+$c+[nw::r li_ext]}]
        set nw::term($net@[nw::fmt $x]) [list $x [expr {$yc-$c-[nw::r li_ext]}] [expr {$yc+$c+[nw::r li_ext]}] $net]
        dict lappend ccols $net $x
    }
    # VGND (left end) to its rail
    foreach x [dict get $ccols VGND] { nw::to_rail $x $yc VGND }
    # pads: alternately low and high, left to right
    set pads {}
    set lvl 0
    foreach {d x} $gx {
        set y [expr {$lvl % 2 ? $hi : $lo}]
        incr lvl
        nw::poly [list $x [expr {$yb - [nw::r poly_endcap]}] $x $y]
        nw::pcont $x $y v v
        dict lappend pads [nw::devp $d g] [list $x $y]
    }
    # repeated nets (other than VGND and the precharge node): li1 lane below
    # the strip, then the met1 lane
    set lanes {}
    foreach net [dict keys $ccols] {
        if {$net in [list VGND $pre] || [llength [dict get $ccols $net]] < 2} continue
        lappend lanes $net
    }
    set m1free 1
    set prexs [expr {[dict exists $ccols $pre] ? [dict get $ccols $pre] : {}}]
    set lastx [lindex $cols end 1]
    set lastnet [lindex $cols end 0]
    # the precharge node: riser at the right end if it is the last node,
    # else the met1 lane to a riser right of the strip
    if {$lastnet eq $pre} {
        set riser [list $lastx $yc]
        if {[llength $prexs] > 1} {
            foreach x $prexs { nw::mcon $x $yc h }
            nw::m1 [list [lindex [lsort -real $prexs] 0] $yc $lastx $yc]
            set m1free 0
        }
    } else {
        set xr [expr {$lastx + 0.34}]
        foreach x $prexs { nw::mcon $x $yc h }
        nw::mcon $xr $yc h
        nw::m1 [list [lindex [lsort -real $prexs] 0] $yc $xr $yc]
        set riser [list $xr $yc]
        set m1free 0
        nw::paint locali [expr {$xr-$c}] [expr {$yc-$c-[nw::r li_ext]}] [expr {$xr+$c}] [expr {$yc+$c+[nw::r li_ext]}]
    }
    set lilane 1
    foreach net $lanes {
        set xs [lsort -real [dict get $ccols $net]]
        if {$lilane} {
            foreach x $xs { nw::li [list $x $yc $x $ylane] }
            nw::li [list [lindex $xs 0] $ylane [lindex $xs end] $ylane]
            set lilane 0
        } elseif {$m1free} {
            foreach x $xs { nw::mcon $x $yc h }
            nw::m1 [list [lindex $xs 0] $yc [lindex $xs end] $yc]
            set m1free 0
        } else {
            nw::die "$nw::cell: more than two joined nodes in the pull-down strip ([join $lanes { }] and $pre)"
        }
    }
    set xend [expr {max([lindex $riser 0], $lastx) + $c + 0.06}]
    set clk [lindex [dict get $pads CLK] 0]
    return [dict create pads $pads clk $clk riser $riser xend $xend gates $gx lo $lo hi $hi yc $yc yb $yb]
}

# ---------------------------------------------------------------------------
# Helpers for the family floorplans.
# middle of a recorded contact column's li1
proc nw::dmn::ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }
# A supply contact column to its rail through an mcon at y and a met1 strap
# (VPWR too: li1 under the VPWR rail stays free for the rail lane).
proc nw::dmn::strap {x y net} {
    set h [expr {[nw::r mcon]/2.0 + [nw::r m1_encl_mcon]}]
    switch -- $net {
        VGND { nw::to_rail $x $y VGND }
        VPWR {
            set yr [nw::r vpwr_y]
            nw::mcon $x $y v
            nw::paint metal1 [expr {$x-$h}] [expr {min($y,$yr)}] [expr {$x+$h}] [expr {max($y,$yr)}]
        }
        default { nw::die "strap: $net is not a rail" }
    }
}
# Right-most extent (um) of the drawn layers, for the cell width: diffusion
# and poly keep half their spacing (0.145 / 0.105) from the side, li1 0.17
# (hd neighbours' li1 at rail heights), met1 0.07.
proc nw::dmn::extent {} {
    set best 0.0
    foreach {layers m} {{ndiff pdiff ndiffc pdiffc nsubdiff psubdiff scnfet scpfet scpfethvt nfetlvt} 0.145 poly 0.105 polycont 0.37 locali 0.085 metal1 0.07 metal2 0.07} {
        select top cell
        select clear
        box values -1000um -1000um 1000um 1000um
        foreach l $layers { select more area $l }
        set b [select bbox]
        if {[llength $b] == 4 && [lindex $b 2] > [lindex $b 0]} {
            set x2 [expr {[lindex $b 2] * [nw::dmn::scale]}]
            set best [expr {max($best, $x2 + $m)}]
        }
        select clear
    }
    return $best
}
proc nw::dmn::scale {} { return [expr {[lindex [tech lambda] 0]*0.01/[lindex [tech lambda] 1]}] }
# whole sites for an extent
proc nw::dmn::sites_for {x} {
    return [expr {int(ceil($x/[nw::r site_w] - 1e-6))}]
}

# ---------------------------------------------------------------------------
# The generator.  Options: -sites N (at least N sites).
proc nw::domino {cell family expr args} {
    set o [dict merge {-sites 0} $args]
    if {$family ni {dom rjb ssd ssdv}} { nw::die "$cell: unknown family $family (dom, rjb, ssd, ssdv)" }
    set plan [nw::dmn::pdn_plan $expr]
    nw::cell_begin $cell 40 [expr {$family eq "ssd" ? "island" : "full"}]
    set xr [nw::dmn::$family $plan $o]
    set sites [expr {max([nw::dmn::sites_for $xr], [dict get $o -sites])}]
    set nw::width [expr {$sites * [nw::r site_w]}]
    nw::cell_end
}

# ---------------------------------------------------------------------------
# dom: plain domino.  Lower row, left to right: precharge and keeper
# VPWR-MPC-PRE-MPK-VPWR (pFET band, bottom-aligned; MPC's pad on top under
# the CLK riser, MPK's below), the output inverter VPWR-MPO-X over
# VGND-MNO-X (gates linked, PRE pad in the gap).  PRE: met1 from the
# precharge drain to the inverter pad and to the landing column (x 1.84),
# which climbs to the rail lane; X: met1 low in the row to the keeper pad,
# pin on the X column.
proc nw::dmn::dom {plan o} {
    set pdn [pdn_draw $plan 1]
    set pre [dict get $plan pre]
    set out [nw::devp MPO d]
    set ypb 1.485
    # precharge and keeper
    nw::strip $ypb [list VPWR MPC $pre MPK VPWR] {0.46 0.69 0.92 1.15 1.38}
    set yc [ymid MPC.s]
    strap 0.46 $yc VPWR
    nw::to_rail 1.38 $yc VPWR
    set pc [nw::gate MPC t]
    set pk [nw::gate MPK b]
    # output inverter
    set xo 2.53
    nw::strip $ypb [list VPWR MPO $out] {2.30 2.53 2.76} -cy {1.5 2.465}
    nw::strip 0.235 [list VGND MNO $out] {2.30 2.53 2.76} -ncont 1
    nw::gate_link MPO MNO
    set xpp 2.405; set ypp 1.16
    nw::pcont $xpp $ypp v v
    strap 2.30 [expr {[lindex [nw::T MPO.s] 2] - 0.165}] VPWR
    nw::mcon 2.30 0.40 h
    nw::paint metal1 2.155 0 2.445 0.40
    # X column, pin, met1 to the keeper pad
    set xx 2.76
    nw::li [list $xx [ymid MNO.d] $xx [ymid MPO.d]]
    nw::pin $out output 2.675 1.445 3.075 1.615
    nw::mcon $xx 0.75 h
    lassign $pk xk yk
    nw::mcon $xk $yk h
    nw::m1 [list $xx 0.75 $xk 0.75 $xk $yk]
    # PRE: precharge drain -> landing column -> inverter pad
    set xp 0.92; set xl 1.84
    nw::mcon $xp $yc h
    nw::mcon $xl $yc h
    nw::m1 [list $xp $yc 2.0 $yc 2.0 $ypp $xpp $ypp]
    nw::mcon $xpp $ypp h
    lassign [dict get $pdn riser] xr yr
    set ylane [nw::r vpwr_y]
    nw::li [list $xl $yc $xl $ylane $xr $ylane $xr $yr]
    # CLK: foot pad -> precharge pad (the CLK pin is the foot pad)
    lassign [dict get $pdn clk] xf yf
    nw::li [list $xf $yf $xf [lindex $pc 1] [lindex $pc 0] [lindex $pc 1]]
    pins $pdn
    return [extent]
}

# Input pins: each input's (first) gate pad, and the CLK foot pad.
proc nw::dmn::pins {pdn} {
    set c [expr {[nw::r licon]/2.0}]
    dict for {lit pl} [dict get $pdn pads] {
        lassign [lindex $pl 0] x y
        nw::pin $lit input [expr {$x-$c}] [expr {$y-$c-[nw::r li_ext]}] [expr {$x+$c}] [expr {$y+$c+[nw::r li_ext]}]
    }
}

# ---------------------------------------------------------------------------
# ssd: small-swing domino, PMOS bodies tied to their sources (island plan).
# Lower row, left to right:
#   MNL2 (XC-MNL2-VPWR) with the V_REF pin (met2 track 1) over its gate;
#   island XC: the tap a bar below the p-diffusion XC-MPC-PRE-MPK-XC (both
#     XC columns straight down to it), MPC (CLK) and MPK (output) pads on top;
#   island YC: output-MPI-YC with its tap at the right, MPI's pad (PRE) below;
#   MNI (output-MNI-VGND), the output pin.
#   XC: met1 at y 0.56 from MNL2 to the tap.  PRE: met1 from the precharge
#   drain to the landing column in the gap (x 3.2, up to the rail lane),
#   down to MPI's pad and across to MNI's.  Output: met1 at y 2.27 from
#   MPK's pad to MPI's drain and at y 1.6 on to MNI's drain.  V_REF: met2
#   from the pin along y 2.1 to the right, then li1 up across the VPWR rail
#   to the clamp gates' poly bar.
# Upper row: the pull-down strip from track 4 (its CLK pad right above
#   MPC's), the clamp fingers VPWR-MNL1A-YC-MNL1B-VPWR right above the YC
#   tap (YC straight up from it).
proc nw::dmn::ssd {plan o} {
    set pre [dict get $plan pre]
    set mpi [devs {MPI[A-Z]?}]; set mni [devs {MNI[A-Z]?}]
    set ml1 [devs {MNL1[A-Z]?}]; set ml2 [devs {MNL2[A-Z]?}]
    set out [nw::devp [lindex $mpi 0] d]
    if {[llength $mpi] ni {1 2} || [llength $mni] ni {1 2} || [llength $ml1] ni {2 4} || [llength $ml2] != 1} {
        nw::die "$nw::cell: ssd generator draws 1-2 MPI, 1-2 MNI, 2 or 4 MNL1 and one MNL2 fingers"
    }
    foreach d {MPC MPK} { if {[nw::devp $d w] > 0.47} { nw::die "$nw::cell: $d W [nw::devp $d w] does not fit the XC island (tap bar)" } }
    set pdn [pdn_draw $plan 4]
    set ylane [nw::r vpwr_y]
    # --- island XC: tap bar below XC-MPC-PRE-MPK-XC, pads on top ---
    set x1 [nw::r island_edge]
    set xs [list [expr {$x1+0.325}] [expr {$x1+0.54}] [expr {$x1+0.755}] [expr {$x1+0.97}] [expr {$x1+1.185}]]
    set x2 [expr {[lindex $xs end] + 0.145 + 0.18}]
    set tcs [list [expr {$x1+0.385}] [expr {$x2-0.385}]]
    set ytap [nw::island_bar $x1 0.635 $x2 1.975 bottom [expr {$x1+0.18}] 0.815 [expr {$x2-0.18}] 1.105 $tcs 1.24]
    nw::strip 1.375 [list XC MPC $pre MPK XC] $xs
    set yc [ymid MPC.s]
    foreach x [list [lindex $xs 0] [lindex $xs end]] xtc $tcs {
        nw::paint locali [expr {min($x,$xtc)-0.085}] [expr {$ytap-0.165}] [expr {max($x,$xtc)+0.085}] [expr {$ytap+0.165}]
        nw::li [list $x $ytap $x $yc]
    }
    set pc [nw::gate MPC t 0 -0.05]
    set pk [nw::gate MPK t 0 0.05]
    # --- MNL2 (XC-MNL2-VPWR) and the V_REF pin over its gate ---
    set l2 [lindex $ml2 0]
    nw::strip [nw::nband_lo_yb $l2] [list XC $l2 VPWR] {0.46 0.69 0.92} -ncont 1
    set yn [ymid $l2.s]
    nw::paint poly 0.445 1.015 0.765 1.355
    nw::pcont 0.58 1.19 v v
    nw::to_rail 0.92 $yn VPWR
    nw::mcon 0.46 $yn h
    nw::mcon [lindex $tcs 0] $ytap h
    nw::m1 [list 0.46 $yn [lindex $tcs 0] $yn [lindex $tcs 0] $ytap]
    set xvp [nw::supply_pin V_REF 1 signal]
    nw::via1 $xvp 1.55
    nw::mcon 0.58 1.19 v
    nw::paint metal1 0.465 1.045 [expr {$xvp+0.13}] 1.71
    # --- island YC: out-MPI-YC | tap (| YC-MPI-out), MPI pads below ---
    # the clamp strip above it must clear the pull-down strip
    set nl1 [llength $ml1]
    set y1 [expr {max($x2 + [nw::r nwell_2a], [dict get $pdn xend] + 0.875 - 1.12)}]
    set yb 0.815
    set W [nw::devp [lindex $mpi 0] w]
    set y2i [expr {$yb + $W + 0.18}]
    set a [expr {$y1 + 0.325}]
    if {[llength $mpi] == 1} {
        set y2x [expr {$y1 + 1.505}]
        lassign [nw::island $y1 0.635 $y2x $y2i right 0.41] xt t1 t2 xbt
        nw::stack [expr {$xbt-0.735}] $yb [list $out [lindex $mpi 0] YC] -endext {0 0.015}
        set xy [nw::tx_of [lindex $mpi 0].s]
        nw::paint locali [expr {$xy-0.085}] $t1 [expr {$xt+0.085}] $t2
        set xos [list [nw::tx_of [lindex $mpi 0].d]]
    } else {
        set y2x [expr {$y1 + 2.24}]
        lassign $mpi pa pb
        lassign [nw::island_mid $y1 0.635 $y2x $y2i [expr {$a+0.59}] $yb [expr {$a+1.0}] [expr {$yb+$W}] [expr {$a+0.795}]] xt t1 t2
        nw::strip $yb [list $out $pa YC] [list $a [expr {$a+0.215}] [expr {$a+0.43}]]
        nw::strip $yb [list YC $pb $out] [list [expr {$a+1.16}] [expr {$a+1.375}] [expr {$a+1.59}]]
        # both diffusions butt the tap
        nw::paint pdiff [expr {$a+0.5}] $yb [expr {$a+0.59}] [expr {$yb+$W}]
        nw::paint pdiff [expr {$a+1.0}] $yb [expr {$a+1.09}] [expr {$yb+$W}]
        nw::paint locali [expr {$a+0.345}] $t1 [expr {$a+1.245}] $t2
        set xos [list $a [expr {$a+1.59}]]
    }
    set ypi 0.44
    set xgs {}
    foreach d $mpi {
        lassign [nw::T $d.g] xg - - gl gr
        nw::paint poly $gl $ypi $gr $yb
        nw::pcont $xg $ypi v v
        lappend xgs $xg
    }
    # --- MNI fingers in the right margin, gates joined by a poly bar ---
    set xm0 [expr {$y2x + [nw::r ndiff_nwell] + 0.145}]
    set ymp 1.19
    if {[llength $mni] == 1} {
        nw::strip 0.235 [list $out [lindex $mni 0] VGND] [list $xm0 [expr {$xm0+0.23}] [expr {$xm0+0.46}]] -ncont 1
        set xvg [list [expr {$xm0+0.46}]]
        set xmo [list $xm0]
    } else {
        lassign $mni na nb
        nw::strip 0.235 [list $out $na VGND $nb $out] [list $xm0 [expr {$xm0+0.23}] [expr {$xm0+0.46}] [expr {$xm0+0.69}] [expr {$xm0+0.92}]] -ncont 1
        set xvg [list [expr {$xm0+0.46}]]
        set xmo [list $xm0 [expr {$xm0+0.92}]]
    }
    set ym [ymid [lindex $mni 0].d]
    set mg {}
    foreach d $mni { lappend mg [nw::T $d.g] }
    set gml [lindex $mg 0 3]; set gmr [lindex $mg end 4]
    set xmp [expr {[lindex $mg 0 0] + 0.11}]
    foreach g $mg { nw::paint poly [lindex $g 3] [expr {0.235+[nw::devp [lindex $mni 0] w]}] [lindex $g 4] $ymp }
    nw::paint poly $gml 1.025 [expr {max($gmr, $xmp+0.135)}] 1.355
    nw::pcont $xmp $ymp v v
    foreach x $xvg { nw::to_rail $x $ym VGND }
    # --- PRE on met1: precharge drain, landing column, MPI pads, MNI pad ---
    set xl [expr {($x2+$y1)/2.0}]
    set xpre [lindex $xs 2]
    set ypm 0.52
    nw::mcon $xpre $yc h
    nw::mcon $xl $yc h
    foreach xg $xgs { nw::mcon $xg $ypm h }
    nw::mcon $xmp $ymp h
    nw::m1 [list $xpre $yc $xl $yc $xl $ypm [lindex $xgs end] $ypm [lindex $xgs end] $ymp $xmp $ymp]
    lassign [dict get $pdn riser] xr yr
    nw::li [list $xl $yc $xl $ylane $xr $ylane $xr $yr]
    # --- output on met1: MPK pad, MPI drains (y 2.27 / 1.6), MNI drains ---
    set yx1 2.27; set yx2 1.6
    lassign $pk xk yk
    nw::mcon $xk $yk h
    foreach x [concat $xos $xmo] { nw::mcon $x $yx2 h }
    nw::m1 [list $xk $yk $xk $yx1 [lindex $xos 0] $yx1 [lindex $xos 0] $yx2 [lindex $xmo end] $yx2]
    foreach x $xmo { nw::li [list $x $ym $x $yx2] }
    # output pin: the first MNI drain column, with an li1 stub left to the
    # nearest hd track at y 0.51
    set xtk [expr {0.23 + 0.46*floor(($xm0 - 0.23)/0.46 + 1e-6)}]
    nw::pin $out output [expr {$xtk-0.085}] 0.425 [expr {$xm0+0.085}] 0.595
    # --- CLK: foot pad down to MPC's pad ---
    lassign [dict get $pdn clk] xf yf
    lassign $pc xc ycp
    nw::li [list $xf $yf $xf $ylane $xc $ylane $xc $ycp]
    # --- upper row: clamp fingers over the YC tap, YC straight up ---
    set ybn 4.555
    set items VPWR; set cx [list [expr {$xt-0.46}]]
    set k 0
    foreach d $ml1 {
        set x [expr {$xt - 0.23 + 0.46*$k}]
        lappend items $d [expr {$k % 2 ? "VPWR" : "YC"}]
        lappend cx $x [expr {$x + 0.23}]
        incr k
    }
    nw::strip $ybn $items $cx -ncont 1
    set ycl [ymid [lindex $ml1 0].s]
    set ycs {}; set vps {}
    foreach it $items x $cx { if {$it eq "YC"} { lappend ycs $x } elseif {$it eq "VPWR"} { lappend vps $x } }
    foreach x $vps { strap $x $ycl VPWR }
    nw::li [list $xt $t2 $xt $ycl]
    if {[llength $ycs] > 1} {
        set ybar [expr {[lindex [nw::T [lindex $ml1 0].s] 1] - [nw::r li_2] - [nw::r li_w]/2.0}]
        foreach x $ycs { nw::li [list $x $ycl $x $ybar] }
        nw::li [list [lindex $ycs 0] $ybar [lindex $ycs end] $ybar]
    }
    # V_REF: poly bar under the clamp gates, contact right of them; li1 down
    # across the rail to a via on the met2 from the pin
    set xv [expr {[lindex $vps end] + 0.145 + [nw::r pc_diff] + 0.085}]
    set yv 4.2
    set gs {}
    foreach d $ml1 { lappend gs [nw::T $d.g] }
    nw::paint poly [lindex $gs 0 3] $yv $xv [expr {$yv+0.15}]
    foreach g $gs { nw::poly [list [lindex $g 0] [expr {$ybn-0.13}] [lindex $g 0] $yv] }
    nw::pcont $xv [expr {$yv+0.075}] v v
    set ym2 2.1
    nw::m2 [list $xvp 1.87 $xvp $ym2 $xv $ym2]
    nw::via1 $xv $ym2
    nw::mcon $xv $ym2 v
    nw::li [list $xv $ym2 $xv [expr {$yv+0.075}]]
    pins $pdn
    return [expr {max([extent], $y2x + [nw::r island_edge])}]
}

# ---------------------------------------------------------------------------
# The pull-down strip in the lower row's nFET band, compact (the full-well
# families, whose upper row is full): VGND contact at x0 (left end), the
# foot first, its gate poly linked up and left to the precharge pFET's gate
# (xmpc) through the gap (CLK contact on the link, left of the foot), the
# other gates at the minimum pitch with their contacts above the strip,
# alternately high and low (0.42 between gates when a low contact sits
# between two high columns), each with an li1 stub to the nearest hd track
# (the input pin).  The precharge node leaves on a met1 lane at y 0.775 to
# the precharge drain column xpre (left of the strip); a second joined node
# takes an li1 bar just above the strip (y 1.00), which lifts the gate
# contacts to y 1.53 / 2.21.  Returns a dict: pads, clk, xend, foot.
proc nw::dmn::pdn_low {plan x0 xmpc xpre {pxmin 0} {d 1}} {
    # d = 1: VGND at the left end, the strip grows right; d = -1: mirrored
    set seq [dict get $plan seq]
    set pre [dict get $plan pre]
    set devs [dict get $plan devs]
    set foot [dict get $plan foot]
    set W [nw::devp [lindex $devs 0] w]
    foreach dv $devs { if {abs([nw::devp $dv w]-$W) > 1e-9} { nw::die "$nw::cell: pull-down devices of different widths ($dv)" } }
    set yb 0.235; set yt [expr {$yb + $W}]
    array set occ {}; array set deg {}
    foreach it $seq { if {$it ne "|" && ![info exists nw::dev($it)]} { incr occ($it) } }
    foreach dv $devs { foreach t {d s} { incr deg([nw::devp $dv $t]) } }
    if {"|" in $seq} { nw::die "$nw::cell: the compact pull-down strip takes no breaks (expression [dict get $plan seq])" }
    set bar {}
    foreach {n k} [array get occ] { if {$k > 1 && $n ni [list $pre VGND]} { lappend bar $n } }
    if {[llength $bar] > 1} { nw::die "$nw::cell: more than one joined node in the compact pull-down strip ($bar)" }
    if {[llength $bar]} { set lo 1.53; set hi 2.21 } else { set lo 1.16; set hi 1.87 }
    # offsets along the strip from x0
    set offs {}; set items {}
    set x 0.0
    set n [llength $seq]
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $seq $k]
        lappend items $it
        if {[info exists nw::dev($it)]} { lappend offs $x; continue }
        if {$k == 0} { lappend offs $x; set x [expr {$x + 0.215}]; continue }
        if {$k == $n-1} { lappend offs [expr {$x + 0.215}]; continue }
        set contacted [expr {!($occ($it) == 1 && $deg($it) == 2 && $it ne $pre)}]
        if {$contacted} {
            lappend offs [expr {$x + 0.215}]
            set x [expr {$x + 0.43}]
        } else {
            set items [lreplace $items end end ~$it]
            set p [expr {[lindex $seq $k-1] eq $foot ? 0.36 : 0.42}]
            lappend offs [expr {$x + $p/2.0}]
            set x [expr {$x + $p}]
        }
    }
    set xs [lmap o $offs {expr {$x0 + $d*$o}}]
    if {$d < 0} { set items [lreverse $items]; set xs [lreverse $xs] }
    nw::strip $yb $items $xs -ncont 1
    set yc [ymid $foot.s]
    nw::to_rail $x0 0.42 VGND
    # the foot: poly up to the link, over to MPC, CLK contact beside the foot
    lassign [nw::T $foot.g] xf - - fl fr
    set yl 1.16
    nw::paint poly $fl $yt $fr [expr {$yl+0.075}]
    nw::paint poly [expr {min($xmpc,$xf)-0.075}] [expr {$yl-0.075}] [expr {max($xmpc,$xf)+0.075}] [expr {$yl+0.075}]
    nw::paint poly [expr {$xmpc-0.075}] [expr {$yl-0.075}] [expr {$xmpc+0.075}] 1.40
    set xck [expr {$xf - $d*0.13}]
    nw::pcont $xck $yl v v
    if {abs($xck - $xmpc) < 0.135 + 0.075 + 0.21} {
        nw::paint poly [expr {min($xmpc,$xck)-0.075}] [expr {$yl-0.165}] [expr {max($xmpc,$xck)+0.135}] [expr {$yl+0.165}]
    }
    set pads [dict create CLK [list [list $xck $yl]]]
    # the other gates, from the foot outwards: contacts high, low, high ...
    set gates {}
    foreach it $items x $xs { if {[info exists nw::dev($it)] && $it ne $foot} { lappend gates [list $it $x] } }
    if {$d < 0} { set gates [lreverse $gates] }
    set ng [llength $gates]
    set lv hi; set gi 0
    foreach g $gates {
        lassign $g dv x
        set y [expr {$lv eq "hi" ? $hi : $lo}]
        set xp $x
        # a low contact right after the foot (0.36 pitch) jogs outwards
        if {$lv eq "lo" && $gi == 0} { set xp [expr {$x + $d*0.06}] }
        if {$d > 0 && $xp < $pxmin} { set xp $pxmin }
        if {$d < 0 && $pxmin > 0 && $xp > $pxmin} { set xp $pxmin }
        nw::poly [list $x [expr {$yt + 0.13}] $x $y]
        if {abs($xp - $x) > 1e-6} { nw::paint poly [expr {min($x,$xp)-0.075}] [expr {$y-0.165}] [expr {max($x,$xp)+0.135}] [expr {$y+0.165}] }
        nw::pcont $xp $y v v
        dict lappend pads [nw::devp $dv g] [list $xp $y]
        set lv [expr {$lv eq "hi" ? "lo" : "hi"}]
        incr gi
    }
    # the precharge node: met1 lane at y 0.775 to the precharge drain column
    set ylane 0.775
    set prex {}
    foreach it $items x $xs { if {$it eq $pre} { lappend prex $x } }
    foreach x $prex { nw::mcon $x 0.66 h; nw::m1 [list $x 0.66 $x $ylane] }
    set far [expr {$d > 0 ? [lindex [lsort -real $prex] end] : [lindex [lsort -real $prex] 0]}]
    nw::m1 [list $far $ylane $xpre $ylane]
    nw::mcon $xpre $ylane h
    foreach net $bar {
        set bx {}
        foreach it $items x $xs { if {$it eq $net} { lappend bx $x } }
        set bx [lsort -real $bx]
        foreach x $bx { nw::li [list $x $yc $x 1.00] }
        nw::li [list [lindex $bx 0] 1.00 [lindex $bx end] 1.00]
    }
    set xend [expr {$d > 0 ? [lindex $xs end] + 0.145 : [lindex $xs 0] - 0.145}]
    return [dict create pads $pads clk [list $xck $yl] xend $xend foot $xf lo $lo hi $hi]
}

# Input pins of a compact strip: each input's first gate contact with an
# li1 stub along its row to the nearest hd track.
proc nw::dmn::pins_stub {pdn {dirs {}}} {
    set c [expr {[nw::r licon]/2.0}]
    dict for {lit pl} [dict get $pdn pads] {
        lassign [lindex $pl 0] x y
        set f [expr {($x - [nw::r li_trk_x0])/[nw::r li_trk_px]}]
        set i [expr {round($f)}]
        # dirs: -1 / 1 sends a pin's stub to the track on its left / right
        if {[dict exists $dirs $lit]} { set i [expr {[dict get $dirs $lit] < 0 ? int(floor($f+1e-6)) : int(ceil($f-1e-6))}] }
        set xt [nw::tx $i]
        set ya [expr {abs($y - 1.16) < 1e-6 ? 1.19 : $y}]
        nw::pin $lit input [expr {min($x,$xt)-$c}] [expr {min($y,$ya)-$c-0.0}] [expr {max($x,$xt)+$c}] [expr {max($y,$ya)+$c}]
    }
}

# ---------------------------------------------------------------------------
# ssdv: small-swing domino, PMOS bodies on VPB (full well plan).
# Lower row: precharge and keeper XC-MPK-PRE-MPC-XC (pFET band, from x 0.565;
#   the two XC sources joined on met1, MPK's pad below, joined by li1 to the
#   output column at the left edge), the compact pull-down strip in the nFET
#   band from under MPC (nw::dmn::pdn_low: the foot's gate linked to MPC's,
#   the precharge node on a met1 lane back to the precharge drain column).
# Upper row: output stage out-MPI-YC (pFET) over out-MNI-VGND (nFET), gates
#   linked, PRE contact under the VPWR rail; clamps XC-MNL2-VPWR-MNL1A-YC-
#   MNL1B-VPWR (nFET) with XC straight above the precharge strip's XC, V_REF
#   bar under the clamp gates with its contact under the last VPWR contact.
#   YC on met1 (clamp YC contact to MPI's source), the middle VPWR on li1.
#   V_REF: li1 from the bar contact down the right side across the rail to
#   the met2 pin on the last track.
proc nw::dmn::ssdv {plan o} {
    set pre [dict get $plan pre]
    set mpi [devs {MPI[A-Z]?}]; set mni [devs {MNI[A-Z]?}]
    set ml1 [devs {MNL1[A-Z]?}]; set ml2 [devs {MNL2[A-Z]?}]
    if {[llength $mpi] != 1 || [llength $mni] != 1 || [llength $ml1] != 2 || [llength $ml2] != 1} {
        nw::die "$nw::cell: the ssdv generator draws one MPI, one MNI, two MNL1 and one MNL2"
    }
    set out [nw::devp MPI d]
    set l2 [lindex $ml2 0]; lassign $ml1 la lb
    # --- lower row: precharge / keeper strip ---
    set px {0.71 0.925 1.14 1.355 1.57}
    nw::strip 1.485 [list XC MPK $pre MPC XC] $px
    set ycm [ymid MPC.s]
    nw::mcon 0.71 $ycm v; nw::mcon 1.57 $ycm v
    nw::m1 [list 0.71 $ycm 1.57 $ycm]
    set pk [nw::gate MPK b 0 -0.13]
    # --- pull-down ---
    set pdn [pdn_low $plan 1.54 1.355 1.14 [expr {1.57 + 0.145 + 0.32}]]
    set xe [dict get $pdn xend]
    # --- upper row: output stage ---
    set ybp 2.955; set ybn 4.555
    nw::stack 0.135 $ybp [list $out MPI YC] -ncont 2
    nw::stack 0.135 $ybn [list $out MNI VGND] -ncont 1
    nw::gate_link MPI MNI
    lassign [nw::T MNI.s] xg2 g1 g2
    nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND
    lassign [nw::T MPI.g] xi
    set pp [expr {$xi+0.125}]
    set ypg 2.635
    nw::poly [list $xi 2.85 $xi $ypg $pp $ypg]
    nw::pcont $pp $ypg v v
    # PRE: precharge drain column up to the rail lane, over to that contact
    nw::li [list 1.14 0.775 1.14 $ypg $pp $ypg]
    # output: straight down the left edge to MPK's pad; pin on it
    set xx [nw::tx_of MNI.d]
    lassign $pk xk yk
    nw::li [list $xx [expr {$ybn+0.2}] $xx $yk $xk $yk]
    nw::pin $out output 0.145 1.445 0.45 2.215
    # --- upper row: clamps ---
    set cx {1.57 1.785 2.0 2.215 2.43 2.645 2.86}
    nw::strip $ybn [list XC $l2 VPWR $la YC $lb VPWR] $cx -ncont 1
    set ycl [ymid $l2.s]
    nw::li [list 1.57 $ycl 1.57 $ycm]
    nw::to_rail 2.0 $ycl VPWR
    strap 2.86 $ycl VPWR
    # YC on met1: clamp YC contact down and left to MPI's source
    set xys [nw::tx_of MPI.s]
    set yy 3.59
    nw::mcon 2.43 $ycl v
    nw::mcon $xys $yy v
    nw::m1 [list 2.43 $ycl 2.43 $yy $xys $yy]
    # V_REF: bar under the clamp gates, contact under the last VPWR contact,
    # li1 down the right side to the pin's via
    set yv 4.2
    set xvp 2.765
    lassign [nw::T $l2.g] g0 - - g0l
    foreach d [list $l2 $la $lb] { lassign [nw::T $d.g] g; nw::poly [list $g [expr {$ybn-0.13}] $g $yv] }
    nw::paint poly $g0l [expr {$yv-0.075}] [expr {$xvp+0.135}] [expr {$yv+0.075}]
    nw::pcont $xvp $yv v v
    # the riser: right of the pull-down's contacts
    # (it comes down to y 1.71, beside the high gate contacts only)
    set xhi 0
    dict for {lit pl} [dict get $pdn pads] {
        foreach p $pl {
            lassign $p x y
            if {$y < 1.4} continue
            set xt [nw::tx [expr {round(($x - 0.23)/0.46)}]]
            set xhi [expr {max($xhi, max($x, $xt) + 0.085)}]
        }
    }
    set itk [expr {int(ceil(($xhi + 0.255 + 0.06 - 0.23)/0.46 - 1e-6))}]
    set xpin [expr {max(2.99, [nw::tx $itk])}]
    set xrv [expr {$xpin - 0.06}]
    nw::li [list $xvp $yv $xvp 3.3 $xrv 3.3 $xrv 1.71]
    set xv [nw::supply_pin V_REF [expr {round(($xpin - 0.23)/0.46)}] signal]
    nw::via1 $xv 1.71
    nw::mcon $xrv 1.71 v
    pins_stub $pdn
    return [extent]
}

# ---------------------------------------------------------------------------
# rjb: Rjoub's output-only clamp (full well plan).
# Lower row: the compact pull-down strip mirrored (precharge node at the left
#   end, VGND at the right), the precharge pFET VPWR-MPC-PRE above its right
#   end, its gate linked to the foot's; PRE on the met1 lane back to... the
#   precharge drain column, which climbs into the upper row.
# Upper row: the long keeper VPWR-MPK-PRE (hvt, L 1.0) at the left; YN-MPI-
#   VPWR over X-MNI-VGND at the right (gates linked, PRE contact under the
#   rail); YN-MNL1-X between them (V_REF from the pin on track 2, li1 straight
#   up to MNL1's contact).  X: MNL1 and MNI drains joined, down to the
#   keeper's gate contact above MPK.  YN on met1.
proc nw::dmn::rjb {plan o} {
    set pre [dict get $plan pre]
    set out [nw::devp MNI d]
    # --- lower row ---
    set xv 1.15
    set pdn [pdn_low $plan 1.5 1.725 1.94 [expr {$xv - 0.34}] -1]
    nw::stack 1.365 1.485 [list VPWR MPC $pre]
    nw::to_rail [nw::tx_of MPC.s] 1.7 VPWR
    set xpr [nw::tx_of MPC.d]
    set xr [nw::supply_pin V_REF [expr {round(($xv - 0.23)/0.46)}] signal]
    nw::via1 $xr 1.65
    nw::mcon $xr 1.65 v
    # --- upper row ---
    set ybp 2.955; set ybn 4.555
    nw::stack 0.515 $ybp [list VPWR MPK $pre]
    nw::stack 2.355 $ybp [list YN MPI VPWR] -ncont 1
    nw::stack 2.355 $ybn [list $out MNI VGND] -ncont 1
    nw::stack 1.365 $ybn [list YN MNL1 $out] -ncont 1
    nw::gate_link MPI MNI
    nw::to_rail [nw::tx_of MPK.s] 3.155 VPWR
    nw::to_rail [nw::tx_of MPI.s] 3.27 VPWR
    lassign [nw::T MNI.s] xg2 g1 g2
    nw::to_rail $xg2 [expr {($g1+$g2)/2.0}] VGND
    # PRE riser and its branch under the VPWR rail to the MPI/MNI contact
    set ypk [lindex [nw::T MPK.d] 2]
    nw::li [list $xpr 0.775 $xpr [expr {$ypk-0.085}]]
    lassign [nw::T MPI.g] xm
    set pm [expr {$xm-0.125}]
    set ypp 2.635
    nw::poly [list $xm 2.85 $xm $ypp $pm $ypp]
    nw::pcont $pm $ypp v v
    nw::li [list $xpr $ypp $pm $ypp]
    # V_REF riser to the MNL1 gate contact (in the gap, jogged left)
    lassign [nw::T MNL1.g] xl
    set pl [expr {$xl-0.21}]
    set ypl 4.28
    nw::poly [list $xl 4.45 $xl $ypl $pl $ypl]
    nw::pcont $pl $ypl v h
    nw::li [list $xr 1.65 $xr $ypl $pl $ypl]
    # output: the two nFET contacts joined, down to the keeper gate contact
    set yx 4.80
    set xx1 [nw::tx_of MNL1.s]; set xx2 [nw::tx_of MNI.d]
    nw::li [list $xx1 $yx $xx2 $yx]
    set pk 1.55
    set ypkg 3.695
    nw::paint poly [expr {$pk-0.135}] 3.45 [expr {$pk+0.135}] $ypkg
    nw::pcont $pk $ypkg v v
    nw::li [list $pk $ypkg $xx1 $ypkg $xx1 $yx]
    nw::paint locali 1.465 3.61 [expr {$xx1+0.085}] 3.995
    # YN on met1: MNL1 drain to MPI drain
    set xy1 [nw::tx_of MNL1.d]
    lassign [nw::T MNL1.d] - y1a y1b
    set yy1 [expr {($y1a+$y1b)/2.0}]
    set xy2 [nw::tx_of MPI.d]
    nw::mcon $xy1 $yy1 h
    nw::mcon $xy2 3.27 v
    nw::m1 [list $xy1 $yy1 $xy2 $yy1 $xy2 3.27]
    nw::pin $out output 1.465 3.53 1.695 3.995
    pins_stub $pdn {CLK -1}
    return [extent]
}
