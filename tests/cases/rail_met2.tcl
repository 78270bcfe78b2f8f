# dom_and2_1: an internal met2 run across the VPWR rail band (y 2.50..2.94,
# rail_band asks |y - 2.72| >= 0.38), where a PDN via stack under a strap
# would short it to VPWR.  The template check must fail.
proc damage {} { add metal2 1.00 2.50 1.14 2.94 }
