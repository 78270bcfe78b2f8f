# Size sets for the study: per cell, overrides of the committed schematic
# (w, l in um; model; m = number of parallel 0.65-um fingers).
#   cur = the committed schematics as they are; rec = recommended (reports/sizing.md)
set HVT sky130_fd_pr__pfet_01v8_hvt
set SIZES [dict create cur {} rec [dict create \
    dom_and2_1    {} \
    rjb_and2_1    {MPK {l 1.0}} \
    ssd_and2_1    {MNL1 {m 2} MPI {w 1.0}} \
    ssdv_and2_1   {MNL1 {m 2} MPI {w 1.0}} \
    ssd_inv_rs_1  [list MNL {m 2} MPI [list w 1.2 model $HVT]] \
    ssdv_inv_rs_1 {MNL {m 2} MPI {w 1.0}} \
    ssd_rcv_1     [list MNL {m 2} MPI [list w 1.2 model $HVT]] \
]]
