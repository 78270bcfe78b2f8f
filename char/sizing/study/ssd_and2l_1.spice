* Study input, not a library cell (char/sizing/cells.tcl steps lvt, lvthold):
* ssd_and2_1 with nfet_01v8_lvt data devices.  See reports/sizing.md,
* "nfet_01v8_lvt pull-down option", for why it is not in this release.
*
* ssd_and2l_1 -- proposed small-swing domino AND2, PMOS bodies tied to their
* sources, with nfet_01v8_lvt data pull-down devices (MNA, MNB): the option
* for cells whose data inputs are reduced swing.  Written by hand from the
* circuit, not from the layout.  The circuit and every other size are
* ssd_and2_1's (schematics/ssd_and2_1.spice says why each size is what it is).
*
*   MNA, MNB   nfet_01v8_lvt 0.65/0.15 (ssd_and2_1: nfet_01v8).  Lowest data
*              input high that still evaluates every vector pair (n = 0,
*              schematic level, 1.8 V, 5 fF, 62.5 ps ramps, 10 ns cycle;
*              char/sizing/cells.tcl lvt): 0.75 V at tt_025C and ss_100C,
*              0.70 V at ff_100C, against 0.80 / 0.80 / 0.85 V with
*              nfet_01v8: 0.05-0.15 V more margin below the 1.05 V of an ssd
*              stage; CLK->X at 1.05 V inputs 499 / 502 / 250 ps against
*              572 / 574 / 318 ps.  Leakage of the lvt stack against the
*              keeper: a 500 ns evaluate of a 0-vector at 1.05 V inputs keeps
*              X below 0.018 V (tt, ss_100C, ff_100C; cells.tcl lvthold).
*              Neither works at n = 1 (reports/n_sweep.md), nor at ss_n40C.
*   MNF        stays nfet_01v8: its gate is CLK, full swing.
* Stated swing of X (n = 0), as ssd_and2_1 (extracted: 1.117 V tt,
* 1.125 V ss_100C):
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_and2l_1 A B CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
