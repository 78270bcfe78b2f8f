* ssd_and2_1 -- proposed small-swing domino AND2 (Yang/Kim/Cho 2004, Fig. 3),
* PMOS bodies tied to their sources.  Written by hand from the circuit, not
* from the layout.
*
*   Precharge: VPWR -> MNL2 (gate V_REF) -> XC -> MPC (gate CLK) -> PRE, so PRE
*   precharges to V_REF - Vthn only.  Pull-down PRE -> A -> B -> CLK foot.
*   Keeper MPK (pfet_01v8_hvt, gate X, source XC): Vsg = 0 when X is high,
*   so it is off then and does not fight the evaluation.
*   Reordered output inverter: VPWR -> MNL1 (gate V_REF) -> YC -> MPI (gate
*   PRE) -> X -> MNI -> VGND; X swings 0 .. V_REF - Vthn.
*
* Sizes: see reports/sizing.md.
.subckt ssd_and2_1 A B CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1 VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
