# hdr_hvt_4: the li1 of one VPWR drain column is cut below the rail, so the
# two fingers that share it no longer reach the switched rail (a node's only
# contact removed): the header's on-resistance check must catch it.
proc damage {} { cut locali 2.54 2.05 2.74 2.30 }
