# dom_and2_1: the only poly contact of the output inverter's gate is removed,
# so PRE no longer reaches MNO/MPO.
proc damage {} { cut polycont 2.345 4.195 2.515 4.365 }
