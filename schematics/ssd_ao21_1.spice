* ssd_ao21_1 -- proposed small-swing domino AND-OR (a21o style: X = (A1 & A2)
* | B1), PMOS bodies tied to their sources.  Written by hand from the
* circuit, not from the layout.  Pull-down PRE -> ((A1 -> A2) | B1) -> N2 ->
* CLK foot.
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
*   MNA1, MNA2 nfet_01v8 0.65/0.15 in series (the and2 branch), MNB1
*              nfet_01v8 0.65/0.15 in parallel with them; MNF the foot.
* Stated swing of X (n = 0), the output stage's (ssd_and2_1's), checked on
* the extracted netlist: low end = the level 5 ns into a phase, high end =
* the resting level after a long idle, both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_ao21_1 A1 A2 B1 CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA1 PRE A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N1 A2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 PRE B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
