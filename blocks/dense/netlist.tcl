# Dense block netlist: every newswing cell several times among
# sky130_fd_sc_hd buf/inv/nand2/dfxtp/clkbuf, generated from a fixed seed.
#
#   tclsh blocks/dense/netlist.tcl OUT.v [SEED] [PER_CELL] [GENS_PER_KIND]
#
# Defaults: seed 8; PER_CELL auto = about 100 newswing logic instances, at
# least 3 of every logic cell; GENS_PER_KIND auto = at least 6 of each V_REF
# generator (every cell whose LEF V_REF pin is an OUTPUT), more if the clamp
# gates need them (15 % spare).  The power-gating cells ("* @pg" in their
# schematic) are left to the power-gated block (blocks/pg).
# Structure (so that the block is a plausible domino block, and the
# resizer/CTS see real paths):
#   - clock: CLK -> clkbuf root -> clkbuf leaves; hd flops and first-stage
#     domino cells on the leaves; ssd_clkdly_1 on a leaf drives the CLK of
#     second-stage domino cells (its CLKD);
#   - data: flop Q / block inputs (full swing) -> first-stage domino cells ->
#     second-stage domino cells / ssd_inv_rs / receivers; reduced-swing
#     outputs (ssd_, ssdv_, rjb_, inv_rs) feed only domino inputs of their
#     own family (sim::family: ssd/ssdv or rjb) or receivers (ssd_rcv_*),
#     full-swing nets (hd, dom_, receivers) feed hd logic and flops;
#     fa_sum's CON comes from an fa_carry's CON;
#   - V_REF: each V_REF input on the net of one generator, first fit over a
#     shuffled list, never above the generator's stated load (its schematic:
#     "serves at most N clamp gates"; clamp gates per load = devices whose
#     gate is V_REF in its schematic);
#   - an output nothing reads becomes a block output port.
# Pins come from build LEFs ($NW_BUILD/lef), cross-checked with verilog/<cell>.v.
set root [expr {[info exists env(NW_ROOT)] ? $env(NW_ROOT) : [file normalize [file join [file dirname [info script]] .. ..]]}]
source [file join [file dirname [info script]] .. flow netlib.tcl]
if {$argc < 1} { puts stderr "usage: tclsh netlist.tcl OUT.v \[SEED\] \[PER_CELL\] \[GENS_PER_KIND\]"; exit 2 }
lassign $argv out seed per gens
if {$seed eq ""} { set seed 8 }
if {$per eq ""} { set per auto }
if {$gens eq ""} { set gens auto }
foreach v {seed per gens} {
    if {[set $v] ne "auto" && (![string is integer -strict [set $v]] || [set $v] < 1)} { nl::die "$v must be a positive integer or auto" }
}
set build [expr {[info exists env(NW_BUILD)] ? $env(NW_BUILD) : "$root/build"}]
set top  [expr {[info exists env(NWB_TOP)] ? $env(NWB_TOP) : "dense"}]
nl::rng_seed $seed
set hd sky130_fd_sc_hd
# hd logic mix (besides the clock tree): counts per newswing logic instance
set hd_mix {dfxtp_1 0.34 buf_1 0.42 inv_1 0.36 nand2_1 0.40}

# ------------------------------------------------------------------ library
set cells [nl::cells $root]
if {![llength $cells]} { nl::die "no cells in $root/cells" }
# the power-gating / sequential cells ("* @pg" in their schematic) belong to
# a power-gated domain (blocks/pg), not to this block
set pgcells {}
foreach c $cells {
    set fh [open $build/sch/$c.spice]; set t [read $fh]; close $fh
    if {[regexp -line {^\*\s*@pg} $t]} { lappend pgcells $c }
}
set cells [lsearch -all -inline -not -regexp $cells "^([join [concat $pgcells {{}}] |])\$"]
set info [dict create]
foreach c $cells {
    set lef $build/lef/$c.lef; set sch $build/sch/$c.spice; set vf $root/verilog/$c.v
    foreach f [list $lef $sch $vf] { if {![file readable $f]} { nl::die "missing $f (make views)" } }
    set ins {}; set outs {}; set vref ""
    set lnames {}
    foreach p [nl::lef_pins $lef] {
        lassign $p n d u
        if {$n in $nl::supplies} continue
        lappend lnames $n
        if {$n eq "V_REF"} { set vref $d; continue }
        if {$n eq "VPWRA"} continue
        if {$d eq "INPUT"} { lappend ins $n } elseif {$d eq "OUTPUT"} { lappend outs $n } else { nl::die "$c: pin $n direction $d" }
    }
    set vnames [lmap p [nl::v_ports $vf] {lindex $p 0}]
    if {[lsort $lnames] ne [lsort $vnames]} { nl::die "$c: LEF pins {[lsort $lnames]} differ from Verilog ports {[lsort $vnames]}" }
    set kind logic
    if {$vref eq "OUTPUT"} { set kind gen }
    # output swing class: reduced swing (rs) unless the cell restores full swing
    if {[string match dom_* $c] || [string match ssd_rcv_* $c] || $c eq "ssd_clkdly_1"} { set swing full } else { set swing rs }
    dict set info $c [dict create ins $ins outs $outs vref $vref kind $kind swing $swing \
        gates [expr {$vref eq "INPUT" ? [nl::clamp_gates $sch $c] : 0}] \
        limit [expr {$kind eq "gen" ? [nl::vref_limit $sch] : 0}]]
}

# ------------------------------------------------------------------ netlist
# The block is NCL clusters (one per V_REF generator); an instance takes its
# sources from its own cluster, one in 8 from a random other cluster, so the
# placer can keep nets short (a netlist wired at random does not route at 70 %).
set ports {}; set decl {}; set body {}; set wires {}
set nnet 0
proc newnet {} { global nnet wires; set n n[incr nnet]; lappend wires $n; return $n }
proc port {dir name} { global ports decl; lappend ports $name; lappend decl "  $dir $name;" }
proc inst {master name conns} {
    global body
    set c {}
    foreach {p n} $conns { lappend c ".$p\($n\)" }
    lappend body "  $master $name ([join $c {, }]);"
}
# pools of driven nets per cluster k: pool(full,k) full swing,
# pool(rs_<family>,k) reduced swing of a family, pool(con,k) fa CON; loads
# per net
proc fam {c} { return [expr {[string match rjb_* $c] ? "rjb" : "ssd"}] }
array set pool {}
set loads [dict create]
proc driven {kind k net} { global pool loads; lappend pool($kind,$k) $net; dict set loads $net 0 }
# a source net of one of the kinds: own cluster k (7 in 8) or another;
# an unloaded net first (oldest first), else a random one
proc src {kinds k} {
    global pool loads ncl
    if {[nl::rng_int 8] == 0} { set k [nl::rng_int $ncl] }
    foreach kk [list $k {*}[nl::rng_shuffle [clusters]]] {
        set cand {}
        foreach kind $kinds { if {[info exists pool($kind,$kk)]} { lappend cand {*}$pool($kind,$kk) } }
        if {![llength $cand]} continue
        foreach n $cand { if {[dict get $loads $n] == 0} { dict incr loads $n; return $n } }
        set n [nl::rng_pick $cand]
        dict incr loads $n
        return $n
    }
    return ""
}

# library cells: logic instances, generators
set logic {}; set gensl {}; set logicl {}
foreach c $cells { if {[dict get $info $c kind] eq "gen"} { lappend gensl $c } else { lappend logicl $c } }
if {![llength $gensl]} { nl::die "no V_REF generator in the library" }
# auto: about 100 newswing logic instances, at least 3 of each cell; enough
# generators of each kind for the clamp gates with 15 % to spare
if {$per eq "auto"} { set per [expr {max(3, int(round(100.0 / [llength $logicl])))}] }
if {$gens eq "auto"} {
    set g 0; set cap 0
    foreach c $logicl { incr g [expr {$per * [dict get $info $c gates]}] }
    foreach c $gensl { incr cap [dict get $info $c limit] }
    set gens [expr {max(6, int(ceil($g / (0.85 * $cap))))}]
}
foreach c $logicl { for {set k 0} {$k < $per} {incr k} { lappend logic [list $c $k] } }
set nlogic [llength $logic]
set nnw [expr {$nlogic + $gens * [llength $gensl]}]
set ncl [expr {$gens * [llength $gensl]}]
proc clusters {} { global ncl; set l {}; for {set i 0} {$i < $ncl} {incr i} { lappend l $i }; return $l }

port input CLK
# clock tree: root + one leaf per two clusters
set nleaf [expr {($ncl + 1) / 2}]
set ckroot [newnet]
inst ${hd}__clkbuf_1 h_ckroot [list A CLK X $ckroot]
set leaves {}
for {set k 0} {$k < $nleaf} {incr k} {
    set n [newnet]; lappend leaves $n
    inst ${hd}__clkbuf_1 h_ckleaf$k [list A $ckroot X $n]
}
proc leaf {k} { global leaves; return [lindex $leaves [expr {$k / 2}]] }

# V_REF: one generator per cluster
set vnets {}
set k 0
foreach g $gensl {
    for {set j 0} {$j < $gens} {incr j} {
        set n vref_${g}_$j
        lappend wires $n
        inst $g u_${g}_$j [list V_REF $n]
        lappend vnets [list $n [dict get $info $g limit] 0]
        incr k
    }
}
# the V_REF net of a load in cluster k: its cluster's generator if within
# the stated load, else the least loaded one that has room
proc vref_for {c k} {
    global vnets info
    set need [dict get $info $c gates]
    set byload {}
    foreach i [clusters] { lappend byload [list $i [lindex $vnets $i 2]] }
    foreach i [list $k {*}[lmap x [lsort -integer -index 1 $byload] {lindex $x 0}]] {
        lassign [lindex $vnets $i] n lim used
        if {$used + $need <= $lim} { lset vnets $i 2 [expr {$used + $need}]; return $n }
    }
    nl::die "the V_REF generators ([llength $vnets]) cannot carry the clamp gates: add generators"
}

# block inputs and flops (full-swing sources), spread over the clusters
set nin 16
for {set j 0} {$j < $nin} {incr j} { port input in$j; driven full [expr {$j % $ncl}] in$j }
set hdcount [dict create]
foreach {m f} $hd_mix { dict set hdcount $m [expr {int(round($f * $nlogic))}] }
set flops {}
for {set j 0} {$j < [dict get $hdcount dfxtp_1]} {incr j} {
    set k [expr {$j % $ncl}]
    set q [newnet]; lappend flops [list h_ff$j $q $k]; driven full $k $q
}

# ssd_clkdly_1 (on its cluster's leaf) clocks the second-stage cells
set logic [nl::rng_shuffle $logic]
set dly [dict create]
set j 0
foreach l $logic {
    if {[lindex $l 0] ne "ssd_clkdly_1"} continue
    set k [expr {$j % $ncl}]; incr j
    set n [newnet]
    inst ssd_clkdly_1 u_ssd_clkdly_1_[lindex $l 1] [list CLK [leaf $k] CLKD $n]
    dict lappend dly $k $n
}
proc dly_for {k} {
    global dly
    if {[dict exists $dly $k]} { return [nl::rng_pick [dict get $dly $k]] }
    return [nl::rng_pick [concat {*}[dict values $dly]]]
}
set logic [lsearch -all -inline -not -index 0 $logic ssd_clkdly_1]
# stage 1 / stage 2 domino cells; receivers and ssd_inv_rs (they read
# reduced-swing nets) last; each spread round-robin over the clusters
set stage1 {}; set stage2 {}; set rcv {}
foreach l $logic {
    set c [lindex $l 0]
    if {[string match ssd_rcv_* $c] || [string match *inv_rs* $c]} { lappend rcv $l; continue }
    if {![string match *fa_sum* $c] && [llength $stage1] <= [llength $stage2]} { lappend stage1 $l } else { lappend stage2 $l }
}
proc domino {l k clk kinds} {
    global info
    lassign $l c j
    set conns {}
    foreach p [dict get $info $c ins] {
        if {$p eq "CLK"} { lappend conns CLK $clk; continue }
        if {$p eq "CON"} {
            set n [src con $k]
            if {$n eq ""} { set n [src $kinds $k] }
            lappend conns CON $n; continue
        }
        lappend conns $p [src $kinds $k]
    }
    if {[dict get $info $c vref] eq "INPUT"} { lappend conns V_REF [vref_for $c $k] }
    set outs {}
    foreach p [dict get $info $c outs] {
        set n [newnet]; lappend conns $p $n
        lappend outs [list $p $n]
    }
    inst $c u_${c}_$j $conns
    foreach o $outs {
        lassign $o p n
        if {$p eq "CON"} { driven con $k $n } elseif {[dict get $info $c swing] eq "full"} { driven full $k $n } else { driven rs_[fam $c] $k $n }
    }
}
set j 0
foreach l $stage1 { set k [expr {$j % $ncl}]; incr j; domino $l $k [leaf $k] full }
set j 0
foreach l $stage2 {
    set k [expr {$j % $ncl}]; incr j
    set c [lindex $l 0]
    domino $l $k [dly_for $k] [expr {[string match dom_* $c] ? {full} : [list rs_[fam $c] full]}]
}
set j 0
foreach l $rcv {
    set k [expr {$j % $ncl}]; incr j
    set c [lindex $l 0]
    domino $l $k "" [expr {[string match ssd_rcv_* $c] ? {rs_ssd rs_rjb} : [list rs_[fam $c]]}]
}

# hd logic on full-swing nets, then the flops' D inputs
set hdlogic {}
foreach m {buf_1 inv_1 nand2_1} { for {set i 0} {$i < [dict get $hdcount $m]} {incr i} { lappend hdlogic [list $m $i] } }
set j 0
foreach l [nl::rng_shuffle $hdlogic] {
    lassign $l m i
    set k [expr {$j % $ncl}]; incr j
    set y [newnet]
    switch $m {
        buf_1   { inst ${hd}__buf_1 h_buf$i [list A [src full $k] X $y] }
        inv_1   { inst ${hd}__inv_1 h_inv$i [list A [src full $k] Y $y] }
        nand2_1 { inst ${hd}__nand2_1 h_nand$i [list A [src full $k] B [src full $k] Y $y] }
    }
    driven full $k $y
}
foreach f $flops {
    lassign $f name q k
    inst ${hd}__dfxtp_1 $name [list CLK [leaf $k] D [src full $k] Q $q]
}
# an output nothing reads becomes a block output port (the net takes its name)
set nout 0
set rename {}
foreach key [lsort -dictionary [array names pool]] {
    foreach n $pool($key) {
        if {[dict get $loads $n] == 0 && ![string match in* $n]} {
            set p out$nout; incr nout
            port output $p
            lappend rename "($n)" "($p)"
            set wires [lsearch -all -inline -not -exact $wires $n]
        }
    }
}
set body [lmap l $body {string map $rename $l}]
file mkdir [file dirname [file normalize $out]]
set tmp $out.tmp
set fh [open $tmp w]
puts $fh "// $top: dense block, generated by blocks/dense/netlist.tcl (seed $seed, $per per logic cell,"
puts $fh "// $gens per V_REF generator). Do not edit."
puts $fh "module $top ([join $ports {, }]);"
puts $fh [join $decl \n]
foreach w $wires { puts $fh "  wire $w;" }
puts $fh [join $body \n]
puts $fh "endmodule"
close $fh
file rename -force $tmp $out
set nhd [expr {1 + $nleaf}]
foreach {m c} $hdcount { incr nhd $c }
set gu {}
foreach v $vnets { lappend gu "[lindex $v 0]=[lindex $v 2]/[lindex $v 1]" }
puts "dense netlist: $out: [expr {$nnw + $nhd}] instances ($nnw newswing, $nhd hd), $nout output ports"
puts "dense netlist: V_REF clamp gates per generator: [join $gu { }]"
