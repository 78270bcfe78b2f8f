# rdfrtp_1: the pins SAVE and RESTORE trade places (their port labels swap
# names), as if the two controls were wired to each other's pull-downs (the
# mission's planted fault "save and restore swapped").  LVS against the
# schematic and the sleep-cycle simulation must each catch it.
proc edit_text {txt} {
    set out {}
    set n 0
    foreach line [split $txt \n] {
        if {[regexp {^(flabel .* )(SAVE|RESTORE)$} $line -> head name]} {
            set line "$head[expr {$name eq "SAVE" ? "RESTORE" : "SAVE"}]"
            incr n
        }
        lappend out $line
    }
    if {$n != 2} { error "swap_save_restore: found $n SAVE/RESTORE labels, expected 2" }
    return [join $out \n]
}
