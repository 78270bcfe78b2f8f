# dom_and2_1: the li1 run of PRE up to the output inverter is cut.
proc damage {} { cut locali 1.99 2.90 2.16 3.10 }
