# Device changes applied to Magic extractions, to study a size or device
# choice on the extracted netlist before the layout is redrawn (the generator
# of the domino layouts reads the schematic; reports/sizing.md §8).
#   usage: tclsh char/sizing/patchpex.tcl SRCTREE DSTTREE VARIANT [cell...]
#   SRCTREE/ext/<cell>.pex.spice -> DSTTREE/ext/<cell>.pex.spice with the
#   rules of VARIANT applied; DSTTREE gets links to SRCTREE's models and
#   schematics.  changes: model M, l L, w W (AS/AD scaled with W, PS/PD
#   less twice the change: approximate).  A rule with no changes keeps the
#   matching devices as they are (and stops the rules after it).
#   A rule: {cell-glob model gate-glob changes}.
set CL {* sky130_fd_pr__nfet_01v8 V_REF {model sky130_fd_pr__nfet_01v8_lvt}}
set VARIANTS [dict create \
    lvtclamp [list $CL] \
    k35 [list $CL {ssd* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 0.35}} {rjb* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 2.0}}] \
    k50 [list $CL {ssd* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 0.5}} {rjb* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 3.0}}] \
    rec [list {ssd_rcv* * * {}} \
              {* sky130_fd_pr__nfet_01v8 V_REF {model sky130_fd_pr__nfet_01v8_lvt w 0.51}} \
              {ssd* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 0.35}} {rjb* sky130_fd_pr__pfet_01v8_hvt {X S CO} {l 2.0}}] \
]
lassign $argv src dst var
set cells [lrange $argv 3 end]
if {$var eq "" || ![dict exists $VARIANTS $var]} { puts stderr "usage: patchpex.tcl SRC DST VARIANT \[cell...\] (variants: [dict keys $VARIANTS])"; exit 2 }
set src [file normalize $src]; set dst [file normalize $dst]
file mkdir $dst/ext $dst/log
foreach d {models sch} {
    if {![file exists $dst/$d]} { file link -symbolic $dst/$d $src/$d }
}
if {![llength $cells]} { set cells [lmap f [glob $src/ext/*.pex.spice] {file rootname [file rootname [file tail $f]]}] }
foreach cell $cells {
    set fh [open $src/ext/$cell.pex.spice]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt
    set out {}; set n 0
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $w 0]] && [string match sky130_fd_pr__* [lindex $w 5]]} {
            foreach rule [dict get $VARIANTS $var] {
                lassign $rule cg mg gg ch
                if {![string match $cg $cell]} continue
                set gok 0
                foreach g $gg { if {[string match $g [lindex $w 2]]} { set gok 1 } }
                if {[lindex $w 5] ne $mg || !$gok} continue
                dict for {k v} $ch {
                    switch $k {
                        model { lset w 5 $v }
                        l { set i [lsearch -glob $w l=*]; lset w $i l=$v }
                        w {
                            # w, and the source/drain areas and perimeters with it
                            set i [lsearch -glob $w w=*]; set w0 [string range [lindex $w $i] 2 end]
                            lset w $i w=$v
                            foreach k {as ad} {
                                set j [lsearch -glob $w $k=*]
                                if {$j >= 0} { lset w $j $k=[expr {[string range [lindex $w $j] 3 end]*$v/$w0}] }
                            }
                            foreach k {ps pd} {
                                set j [lsearch -glob $w $k=*]
                                if {$j >= 0} { lset w $j $k=[expr {max($v, [string range [lindex $w $j] 3 end] - 2*($w0-$v))}] }
                            }
                        }
                    }
                }
                incr n
                break
            }
            set line [join $w " "]
        }
        lappend out $line
    }
    set fh [open $dst/ext/$cell.pex.spice w]; puts $fh [join $out \n]; close $fh
    puts "$cell: $n devices changed"
}
