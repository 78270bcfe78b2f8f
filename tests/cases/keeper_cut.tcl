# ssd_fa_sum_1: the poly of the keeper MPK's gate is cut between the gate
# and its contact (the mission's "keeper gate cut in ssd_fa_sum"), so the
# keeper's gate floats, no longer driven by S.
proc damage {} { cut poly 2.84 1.38 2.99 1.46 }
