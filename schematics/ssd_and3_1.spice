* ssd_and3_1 -- proposed small-swing domino AND3 (Yang/Kim/Cho 2004, Fig. 3),
* PMOS bodies tied to their sources.  Written by hand from the circuit, not
* from the layout.
*
*   Precharge: VPWR -> MNL2 (gate V_REF) -> XC -> MPC (gate CLK) -> PRE, so PRE
*   precharges to V_REF - Vthn only.  Pull-down PRE -> A -> B -> C -> CLK foot.
*   Keeper MPK (pfet_01v8_hvt, gate X, source XC): Vsg = 0 when X is high,
*   so it is off then and does not fight the evaluation.
*   Reordered output inverter: VPWR -> MNL1 (gate V_REF) -> YC -> MPI (gate
*   PRE) -> X -> MNI -> VGND; X swings 0 .. V_REF - Vthn.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MNL2       nfet_01v8 0.65/0.15: PRE reaches 1.13 V in 5 ns (tt, ss_100C);
*              a second finger adds only 0.04 V.
*   MPC        pfet_01v8 0.42/0.15: W 0.42-1.2 moves the 5 ns PRE < 0.02 V;
*              the smallest loads CLK least.
*   MPK        pfet_01v8_hvt 0.42/0.15: source XC, off when X is high; the
*              pull-down wins from 0.80 V inputs (0.34 V margin); PRE holds.
*   MNA..MNF   nfet_01v8 0.65/0.15: widest single finger, as in ssd_and2_1;
*              four in series (the fourth is the foot) set the lowest working
*              input (reports/sizing.md, new cells).
*   MNL1A/B    nfet_01v8 2 x 0.65/0.15 (two fingers): the output clamp is the
*              rise bottleneck: CLK->X 775 -> 551 ps at tt for +1.1 fJ/cycle.
*   MPI        pfet_01v8 1.0/0.15: |Vgs| is only YC ~ 1.1 V; 0.65 -> 1.0 cuts
*              CLK->X 696 -> 593 ps (tt) for +0.5 fJ/cycle.
*   MNI        nfet_01v8 0.42/0.15: X low < 0.02 V.
* Corner sizes (reports/sizing.md section 8, measured on the extraction at
* the kit's corners): the clamps (gate V_REF) are nfet_01v8_lvt 0.51/0.15
* (0.51: the widest lvt nFET in the hd nFET bands with its lvtn 0.19 clear of
* the cell edge): ~0.1 V more swing, which is what lets the precharge and the
* output pFETs (source at the clamp level) switch at ss/sf/fs -40 C.
* The keeper MPK stays pfet_01v8_hvt 0.42/0.15: L 0.35 would lower the input
* level that evaluates within the phase at fs -40 C by 0.05 V (fa_sum 1.000
* -> 0.950 V) but does not fit the XC island's minimum-pitch strip; the
* corners it would help are listed in reports/gaps.md.
* The @swing / @vih lines below are no longer what the sign-off checks: the
* levels of every corner are measured by the flow (checks/levels.tcl,
* sim::levels); they stay until the Liberty characterizer reads sim::levels.
* Stated swing of X (n = 0), checked on the extracted netlist: low end =
* the level 5 ns into a phase, high end = the resting level after a long idle
* (the clamp's subthreshold current alone), both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_and3_1 A B C CLK V_REF X VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI X PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
