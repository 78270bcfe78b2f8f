# The one description of the 4x4 Braun array multiplier (the structure of
# the seed paper's Fig. 6: partial-product ANDs, a carry-save array, a
# ripple-carry final row).  Every version of the block (blocks/braun/gen.tcl)
# is generated from this; nothing here names a cell.
#
#   braun::nodes -> list of nodes in topological order, each a dict:
#     kind and  name pp<i><j>            ins {a<i> b<j>}        (bit i of a, bit j of b)
#     kind add  name r<row>c<col>        ins {x y z}            z may be "0" (a half adder)
#   every node has one or two outputs: and -> <name>.x ; add -> <name>.s, <name>.c
#   braun::outputs -> {p0 src p1 src ...}: the product bits and the node output
#     that drives each.
#
# Bit positions: pp<i><j> has weight 2^(i+j).  Row j (1..3) of the carry-save
# array, column i (0..2), adds weight 2^(i+j); the final ripple row R, column
# k (0..2), adds weight 2^(4+k).  16 ANDs, 12 adders (4 of them with z = 0).
namespace eval braun { variable N 4 }

proc braun::nodes {} {
    variable N
    set out {}
    for {set j 0} {$j < $N} {incr j} {
        for {set i 0} {$i < $N} {incr i} {
            lappend out [dict create kind and name pp$i$j ins [list a$i b$j]]
        }
    }
    # carry-save rows
    for {set j 1} {$j < $N} {incr j} {
        for {set i 0} {$i < $N-1} {incr i} {
            if {$j == 1} {
                set x pp[expr {$i+1}]0.x
                set z 0
            } else {
                set x [expr {$i < $N-2 ? "r[expr {$j-1}]c[expr {$i+1}].s" : "pp[expr {$N-1}][expr {$j-1}].x"}]
                set z r[expr {$j-1}]c$i.c
            }
            lappend out [dict create kind add name r${j}c$i ins [list $x pp$i$j.x $z]]
        }
    }
    # final ripple-carry row
    set last [expr {$N-1}]
    for {set k 0} {$k < $N-1} {incr k} {
        set x [expr {$k < $N-2 ? "r${last}c[expr {$k+1}].s" : "pp$last$last.x"}]
        set z [expr {$k == 0 ? "0" : "rRc[expr {$k-1}].c"}]
        lappend out [dict create kind add name rRc$k ins [list $x r${last}c$k.c $z]]
    }
    return $out
}

proc braun::outputs {} {
    variable N
    set out [list p0 pp00.x]
    for {set j 1} {$j < $N} {incr j} { lappend out p$j r${j}c0.s }
    for {set k 0} {$k < $N-1} {incr k} { lappend out p[expr {$N+$k}] rRc$k.s }
    lappend out p[expr {2*$N-1}] rRc[expr {$N-2}].c
    return $out
}

# the product the array computes, evaluated on the description itself (a
# check of the description, independent of any cell)
proc braun::eval {a b} {
    set v [dict create 0 0]
    for {set i 0} {$i < 4} {incr i} { dict set v a$i [expr {($a>>$i)&1}]; dict set v b$i [expr {($b>>$i)&1}] }
    foreach n [nodes] {
        set in [lmap x [dict get $n ins] {dict get $v $x}]
        if {[dict get $n kind] eq "and"} {
            dict set v [dict get $n name].x [expr {[lindex $in 0] & [lindex $in 1]}]
        } else {
            lassign $in x y z
            dict set v [dict get $n name].s [expr {$x ^ $y ^ $z}]
            dict set v [dict get $n name].c [expr {($x&$y) | ($z&($x|$y))}]
        }
    }
    set p 0
    foreach {o src} [outputs] { set p [expr {$p | ([dict get $v $src] << [string range $o 1 end])}] }
    return $p
}
