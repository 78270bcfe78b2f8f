# ssd_and2_1: the pins CLK and A trade places (their port labels swap names),
# as if the wires were swapped at the cell's inputs.
proc edit_text {txt} {
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^(flabel .* )(A|CLK)$} $line -> head name]} {
            set line "$head[expr {$name eq "A" ? "CLK" : "A"}]"
        }
        lappend out $line
    }
    return [join $out \n]
}
