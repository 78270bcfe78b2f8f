# dom_and2_1: the only poly contact of the output inverter's gate (PRE, in
# the lower gap) is removed, so PRE no longer reaches MNO/MPO.
proc damage {} { cut polycont 2.32 1.075 2.49 1.245 }
