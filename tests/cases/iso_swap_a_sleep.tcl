# isoa_1: the pins A and SLEEP trade places (their port labels swap names),
# as if the data and the isolation enable were wired to each other's inputs:
# the isolation check must catch it (X is no longer clamped while asleep).
proc edit_text {txt} {
    set out {}
    set n 0
    foreach line [split $txt \n] {
        if {[regexp {^(flabel .* )(A|SLEEP)$} $line -> head name]} {
            set line "$head[expr {$name eq "A" ? "SLEEP" : "A"}]"
            incr n
        }
        lappend out $line
    }
    if {$n != 2} { error "iso_swap_a_sleep: found $n A/SLEEP labels, expected 2" }
    return [join $out \n]
}
