* ssd_or2l_1 -- proposed small-swing domino OR2 with nfet_01v8_lvt data
* pull-down devices, PMOS bodies tied to their sources: the option for cells
* whose data inputs are reduced swing.  Written by hand from the circuit, not
* from the layout; the circuit is ssd_or2_1's.
*
*   Precharge: VPWR -> MNL2 (gate V_REF) -> XC -> MPC (gate CLK) -> PRE, so PRE
*   precharges to V_REF - Vthn only.  Pull-down PRE -> (A | B) -> N1 -> CLK foot.
*   Keeper MPK (pfet_01v8_hvt, gate X, source XC), off when X is high.
*   Reordered output inverter: VPWR -> MNL1 (gate V_REF) -> YC -> MPI (gate
*   PRE) -> X -> MNI -> VGND; X swings 0 .. V_REF - Vthn.
*
* Sizes: ssd_or2_1's (reports/sizing.md) except the pull-down:
*   MNA, MNB   nfet_01v8_lvt 0.59/0.15 in parallel, as in ssd_and2l_1 (its
*              header says why 0.59: the widest lvt gate whose lvtn keeps
*              0.19 inside the top edge, reports/sizing.md section 7 the
*              AND2 study).  In an OR one conducting branch and the foot
*              discharge PRE, so the lvt branch sets the lowest input.
*   MNF        nfet_01v8 0.59/0.15: the foot's gate is CLK, full swing, so it
*              stays standard-Vt; 0.59 to share the lvt devices' strip.
* Stated swing of X (n = 0), the output stage's (ssd_and2_1's), checked on
* the extracted netlist: low end = the level 5 ns into a phase, high end =
* the resting level after a long idle, both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_or2l_1 A B CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMNB PRE B N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMNF N1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
