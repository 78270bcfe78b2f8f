# Corner study (reports/sizing.md §8): schematic-level benches at every kit
# corner for the sizes and device choices of the domino cells and receivers.
#   usage: tclsh char/sizing/corners.tcl STUDY [corner...]
#   STUDY = a proc st_STUDY below; results -> $NW_BUILD/sizing/corners/<study>.md
# Each variant is a set of per-device overrides of the committed schematic
# (char/sizing/lib.tcl `subckt`: w, l, model, m fingers).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] .. .. checks simlib.tcl]

set STUDY [lindex $argv 0]
set ALLC {tt_025C_1v80 tt_n40C_1v80 tt_125C_1v80 ss_025C_1v80 ss_n40C_1v80 ss_125C_1v80
          ff_025C_1v80 ff_n40C_1v80 ff_125C_1v80 sf_025C_1v80 sf_n40C_1v80 sf_125C_1v80
          fs_025C_1v80 fs_n40C_1v80 fs_125C_1v80 ss_125C_1v62}
set CS [lrange $argv 1 end]
if {![llength $CS]} { set CS $ALLC }
set OUT $BUILD/corners/$STUDY
file mkdir $OUT
proc report {txt} { global BUILD STUDY; set fh [open $BUILD/corners/$STUDY.md w]; puts $fh $txt; close $fh; puts $txt }
proc vdd_of {c} { lindex [sim::corner $c] 2 }
set LVT sky130_fd_pr__nfet_01v8_lvt
set HVT sky130_fd_pr__pfet_01v8_hvt

# AND2-type cell (ports A B CLK V_REF X ...), period T, inputs at VIN (RZ:
# high from 0.5 ns before CLK rises to 0.5 ns after it falls), vectors VECS.
# Measures per cycle k: pre_k (PRE at CLK rise), x_k (X 20 ps before the end
# of evaluation), xp_k (X at CLK rise = end of precharge), d_k (CLK 50 % ->
# X at VTH), e_k (VPWR charge).
proc and2 {dir cell sizes c T vin vth vecs {cl 5f}} {
    set vdd [vdd_of $c]
    set T [sec $T]; set H [expr {$T/2}]
    set b "Vdd vpwr 0 $vdd\nVref vref 0 $vdd\n[subckt $cell $sizes]\n[inst $cell $sizes]\nCL x 0 $cl\n"
    set clk {0 0}; set sa {0 0}; set sb {0 0}
    set k 0
    foreach v $vecs {
        set t0 [expr {$k*$T}]
        lappend clk [expr {$t0+$H}] $vdd [expr {$t0+$T}] 0
        foreach bit [split $v ""] var {sa sb} {
            if {$bit} { lappend $var [expr {$t0+$H-0.5e-9}] $vin [expr {$t0+$T+0.5e-9}] 0 }
        }
        incr k
    }
    append b "[pwl clk clk $clk]\n[pwl a a $sa]\n[pwl b b $sb]\n"
    append b ".tran 5p [expr {$k*$T}] 0 20p\n"
    set k 0
    foreach v $vecs {
        set te [expr {$k*$T+$H}]; set tend [expr {($k+1)*$T}]
        append b ".meas tran pre_$k find v(x1.pre) at=$te\n"
        append b ".meas tran xp_$k find v(x) at=$te\n"
        append b ".meas tran x_$k find v(x) at=[expr {$tend-20e-12}]\n"
        if {$v eq "11"} {
            append b ".meas tran d_$k trig v(clk) val=[expr {$vdd/2}] td=[expr {$te-1e-9}] rise=1 targ v(x) val=$vth td=$te rise=1\n"
        }
        incr k
    }
    deck $dir $c $b
}

# precharge and clamp levels of an AND2 at 10/20/40 ns cycles, full-swing inputs
proc st_pre {} {
    global CS OUT LVT
    set vars [list cur {} mpc1 {MPC {w 1.0}} mpc2 {MPC {w 1.0 m 2}} \
        mpc1l2 {MPC {w 1.0} MNL2 {m 2}} lvtcl [list MNL2 [list model $LVT] MNL1 [list model $LVT m 2]]]
    set dirs {}
    foreach cell {ssd_and2_1 ssdv_and2_1} { foreach {nm o} $vars { foreach c $CS { foreach T {10n 20n} {
        lappend dirs [and2 $OUT/$cell.$nm.$c.$T $cell $o $c $T [vdd_of $c] 0.5 {11 00 11 11 00}]
    }}}}
    set res [runall $dirs 3]
    set t "| cell | variant | corner | T | PRE after discharge | X at end of precharge | X 11 high | X 0 | CLK->X 0.5 V (ps) |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell nm c T
        set m [dict get $res $d]
        append t "| $cell | $nm | $c | $T | [f [get $m pre_1]] | [f [get $m xp_1]] | [f [get $m x_3]] | [f [get $m x_1]] | [ps [get $m d_3]] |\n"
    }
    report $t
}
# clamp variants of the ssd AND2 (device names of schematics/ssd_and2_1.spice)
proc lvtclamp {} { global LVT; list MNL2 [list model $LVT w 0.51] MNL1A [list model $LVT w 0.51] MNL1B [list model $LVT w 0.51] }
proc st_clamp {} {
    global CS OUT LVT
    set vars [list cur {} mpc1 {MPC {w 1.0}} lvt [concat [lvtclamp] {MPC {w 1.0}}] \
        lvtpd [concat [lvtclamp] [list MPC {w 1.0} MNA [list model $LVT] MNB [list model $LVT]]]]
    set dirs {}
    foreach cell {ssd_and2_1 ssdv_and2_1} { foreach {nm o} $vars { foreach c $CS {
        lappend dirs [and2 $OUT/$cell.$nm.$c $cell $o $c 10n [vdd_of $c] 0.5 {11 00 11 11 00}]
    }}}
    set res [runall $dirs 3]
    set t "| cell | variant | corner | PRE after discharge | X at end of precharge | X 11 high | CLK->X 0.5 V (ps) |\n|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell nm c
        set m [dict get $res $d]
        append t "| $cell | $nm | $c | [f [get $m pre_1]] | [f [get $m xp_1]] | [f [get $m x_3]] | [ps [get $m d_3]] |\n"
    }
    report $t
}
# lowest input high (50 mV steps) at which the AND2 evaluates every 11 to
# X > 0.5 V within the 5 ns evaluation and keeps X < 0.1 V on the 0-vectors
proc st_vmin {} {
    global CS OUT LVT
    set vars [list cur {} lvt [concat [lvtclamp] {MPC {w 1.0}}] \
        lvtpd [concat [lvtclamp] [list MPC {w 1.0} MNA [list model $LVT] MNB [list model $LVT]]]]
    set dirs {}
    foreach cell {ssd_and2_1} { foreach {nm o} $vars { foreach c $CS {
        for {set v 50} {$v <= 120} {incr v 5} {
            set vin [format %.2f [expr {$v/100.}]]
            lappend dirs [and2 $OUT/$cell.$nm.$c.$vin $cell $o $c 10n $vin 0.5 {00 11 10 11 01 11 00}]
        }
    }}}
    set res [runall $dirs 3]
    foreach d $dirs {
        regexp {^(.*)\.(\d\.\d\d)$} [file tail $d] - key vin
        set m [dict get $res $d]
        set ok 1
        foreach k {1 3 5} { if {![string is double -strict [get $m d_$k]] || [get $m x_$k 0] < 0.5} { set ok 0 } }
        foreach k {0 2 4 6} { if {[get $m x_$k 9] > 0.1} { set ok 0 } }
        if {$ok && (![info exists V($key)] || $vin < $V($key))} { set V($key) $vin }
    }
    set t "| cell | variant | corner | lowest working input high (V) |\n|---|---|---|---|\n"
    foreach k [lsort [array names V]] { lassign [split $k .] cell nm c; append t "| $cell | $nm | $c | $V($k) |\n" }
    report $t
}
# ---------------------------------------------------------------- receivers
# A receiver candidate as subckt text (ports A V_REF X VGND VNB VPB VPWR);
# P = dict of choices: nl (clamp model), mpi_w, mpi_n (fingers), mn1 model/w/n,
# mn2 model/w, lp (MP1/MP2 length), wp (MP1/MP2 width)
proc rcv_sub {P} {
    set d [dict merge {nl sky130_fd_pr__nfet_01v8 nln 2 mpi sky130_fd_pr__pfet_01v8_hvt mpi_w 0.6 mpi_l 0.15 mpi_n 2 mni_w 0.42
        mn1 sky130_fd_pr__nfet_01v8 mn1_w 0.65 mn1_n 1 mn2 sky130_fd_pr__nfet_01v8 mn2_w 0.65 mn2_n 1 lp 0.5 wp 0.42 nl_w 0.65} $P]
    dict with d {}
    set t ".subckt rcvx A V_REF X VGND VNB VPB VPWR\n"
    for {set i 0} {$i < $nln} {incr i} { append t "XMNL$i VPWR V_REF YC VNB $nl w=$nl_w l=0.15\n" }
    for {set i 0} {$i < $mpi_n} {incr i} { append t "XMPI$i AB A YC YC $mpi w=$mpi_w l=$mpi_l\n" }
    append t "XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=$mni_w l=0.15\n"
    for {set i 0} {$i < $mn1_n} {incr i} { append t "XMN1$i Q A VGND VNB $mn1 w=$mn1_w l=0.15\n" }
    for {set i 0} {$i < $mn2_n} {incr i} { append t "XMN2$i QB AB VGND VNB $mn2 w=$mn2_w l=0.15\n" }
    append t "XMP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=$wp l=$lp\nXMP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=$wp l=$lp\n"
    append t "XMNO X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXMPO X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\n.ends"
}
# DC: A swept up and down (switching points where X crosses VDD/2);
# transient: A 0 -> VA (edge 0.3 ns, like a clamped output) at 5 ns, back at
# 25 ns, again at 45 ns; delays A at VA/2 -> X at VDD/2; static VPWR current
# at A = 0, VA, VA+0.3 (DC).
proc rcv_deck {dir P c va} {
    set vdd [vdd_of $c]
    set b "Vdd vpwr 0 $vdd\nVref vref 0 $vdd\n[rcv_sub $P]\nX1 a vref x 0 0 vpwr vpwr rcvx\nCL x 0 5f\n"
    append b "Va a 0 PWL(0 0 5n 0 5.3n $va 25n $va 25.3n 0 45n 0 45.3n $va 65n $va)\n"
    append b ".tran 5p 65n 0 20p\n"
    set h [expr {$va/2.}]; set hx [expr {$vdd/2.}]
    append b ".meas tran dr trig v(a) val=$h rise=1 targ v(x) val=$hx rise=1\n"
    append b ".meas tran df trig v(a) val=$h fall=1 targ v(x) val=$hx fall=1\n"
    append b ".control\nrun\nmeas tran dr trig v(a) val=$h rise=1 targ v(x) val=$hx rise=1\n"
    append b "meas tran df trig v(a) val=$h fall=1 targ v(x) val=$hx fall=1\n"
    append b "alter va dc=0\ndc va 0 $vdd 0.005\nmeas dc vup when v(x)=$hx rise=1\n"
    append b "dc va $vdd 0 -0.005\nmeas dc vdn when v(x)=$hx fall=1\n"
    foreach {nm v} [list i0 0 ih $va ihh [expr {$va+0.3}] ivdd $vdd] {
        append b "alter va dc=$v\nop\nlet $nm = -i(vdd)\nprint $nm\n"
    }
    append b ".endc\n"
    deck $dir $c $b
}
proc st_rcv {} {
    global CS OUT LVT HVT
    set P1 [list nl $LVT mn1 $LVT mn1_n 2 mn2 $LVT lp 1.0]
    set P0 [list nl $LVT mn1_n 2 mn2_n 2]
    set vars [list \
        r1 [list nl $LVT nl_w 0.515 mn1 $LVT mn1_w 0.59 mn2 $LVT mn2_w 0.59 lp 0.5] \
        r4 [list nl $LVT nl_w 0.515 mn1 $LVT mn1_w 0.59 mn1_n 2 mn2 $LVT mn2_w 0.59 lp 0.5]]
    set dirs {}
    foreach {nm o} $vars { foreach c $CS {
        lappend dirs [rcv_deck $OUT/$nm.$c $o $c 1.0]
    }}
    set res [runall $dirs 3]
    set t "| variant | corner | VIH (A up) | VIL (A down) | A->X rise (ps) | A->X fall (ps) | I A=0 (nA) | I A=1.0 (nA) | I A=1.3 (nA) | I A=VDD (nA) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] nm c
        set m [dict get $res $d]
        append t "| $nm | $c | [f [get $m vup]] | [f [get $m vdn]] | [ps [get $m dr]] | [ps [get $m df]] |"
        foreach k {i0 ih ihh ivdd} { append t " [f [expr {[get $m $k 0]*1e9}] %.1f] |" }
        append t "\n"
    }
    report $t
}
# hold: a 2 us cycle (1 us evaluation) with the 0-vectors after an 11: X
# must stay low through the evaluation (the keeper holds PRE against the
# pull-down's leakage at the input low level)
proc st_hold {} {
    global CS OUT LVT
    set vars [list cur {} k35 [concat [lvtclamp] {MPK {l 0.35}}] k50 [concat [lvtclamp] {MPK {l 0.5}}]]
    set dirs {}
    foreach cell {ssd_and2_1 ssdv_and2_1} { foreach {nm o} $vars { foreach c $CS {
        lappend dirs [and2 $OUT/$cell.$nm.$c $cell $o $c 2u [vdd_of $c] 0.5 {11 00 10 01 11}]
    }}}
    set res [runall $dirs 3]
    set t "| cell | variant | corner | X end of 1 us evaluation, vectors 00 / 10 / 01 (V) | X 11 (V) |\n|---|---|---|---|---|\n"
    foreach d $dirs {
        lassign [split [file tail $d] .] cell nm c
        set m [dict get $res $d]
        append t "| $cell | $nm | $c | [f [get $m x_1]] / [f [get $m x_2]] / [f [get $m x_3]] | [f [get $m x_4]] |\n"
    }
    report $t
}
proc ps {x} { if {[string is double -strict $x]} { format %.0f [expr {$x*1e12}] } else { return -- } }

if {[info procs st_$STUDY] eq ""} { puts stderr "no study $STUDY"; exit 2 }
st_$STUDY
