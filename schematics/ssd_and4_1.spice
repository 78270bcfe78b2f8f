* ssd_and4_1 -- proposed small-swing domino AND4 (Yang/Kim/Cho 2004, Fig. 3),
* PMOS bodies tied to their sources.  Written by hand from the circuit, not
* from the layout.  Pull-down PRE -> A -> B -> C -> D -> CLK foot.
*
*   Precharge: VPWR -> MNL2 (gate V_REF) -> XC -> MPC (gate CLK) -> PRE, so PRE
*   precharges to V_REF - Vthn only.  Keeper MPK (pfet_01v8_hvt, gate X,
*   source XC): Vsg = 0 when X is high, so it is off then and does not fight
*   the evaluation.  Reordered output inverter: VPWR -> MNL1 (gate V_REF) ->
*   YC -> MPI (gate PRE) -> X -> MNI -> VGND; X swings 0 .. V_REF - Vthn.
*
* Sizes: the ssd_and2_1 / ssd_and3_1 sizes (reports/sizing.md says why each
* is what it is); the precharge, keeper, clamps and output stage do not
* depend on the function.  What changes with the function is checked on the
* extracted netlist by the logic simulation at every sign-off corner:
*   MNA..MND, MNF  nfet_01v8 0.65/0.15, the widest single finger: five in
*              series (the fifth is the foot); the stack still discharges PRE
*              within the evaluate phase from reduced-swing inputs (sim).
* Stated swing of X (n = 0), the output stage's (ssd_and2_1's), checked on
* the extracted netlist: low end = the level 5 ns into a phase, high end =
* the resting level after a long idle, both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_and4_1 A B C D CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND N3 D N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N4 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
