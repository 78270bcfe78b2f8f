* ssd_or2_2 -- proposed small-swing domino OR2, drive 2 (Yang/Kim/Cho 2004,
* Fig. 3), PMOS bodies tied to their sources.  Written by hand from the
* circuit, not from the layout.  ssd_or2_1 with the output stage of
* ssd_and2_2 (twice ssd_or2_1's: MNL1 four fingers, MPI and MNI two).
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
*   MNA, MNB   nfet_01v8 0.65/0.15 in parallel, MNF the foot (ssd_or2_1).
*   MNL1A..D, MPIA/B, MNIA/B  ssd_and2_2's output stage: twice the drive of
*              ssd_or2_1 (its clamp and MPI sizes say why, reports/sizing.md).
* Stated swing of X (n = 0), the output stage's (ssd_and2_1's), checked on
* the extracted netlist: low end = the level 5 ns into a phase, high end =
* the resting level after a long idle, both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_or2_2 A B CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB PRE B N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1C VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1D VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPIA X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPIB X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNIA X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNIB X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
