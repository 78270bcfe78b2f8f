# dom_and2_1: an li1 shape 0.11 um from the B pin (li.3 asks 0.17).
proc damage {} { add locali 1.06 1.55 1.23 1.90 }
