# dom_and2_1: the li1 landing column of PRE (from the rail lane down to the
# precharge drain's met1) is cut: the pull-down no longer reaches PRE.
proc damage {} { cut locali 1.755 2.0 1.925 2.2 }
