# dom_and2_1: an li1 shape 0.055 um from the li1 of the precharge drain's
# contact (x 0.92) in the lower pFET band (li.3 asks 0.17).
proc damage {} { add locali 1.06 1.55 1.23 1.90 }
