* rjb_and2_1 -- Rjoub's small-swing domino AND2 (output-only clamp; Yang/
* Kim/Cho 2004, Fig. 2), re-sized for SKY130.  Written by hand from the
* circuit, not from the layout.
*
*   PRE precharges to VPWR (full swing).  Output inverter VPWR -> MPI (gate
*   PRE) -> YN -> MNL1 (gate V_REF) -> X -> MNI -> VGND: X swings
*   0 .. V_REF - Vthn.  The keeper MPK (gate X, source VPWR) is the weak point
*   the paper names: with X high at V_REF - Vthn its Vsg = VDD - (V_REF - Vthn)
*   and it is not fully off.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MPC        pfet_01v8 0.42/0.15: PRE full 1.80 V in 5 ns at every corner.
*   MPK        pfet_01v8_hvt 0.42/1.0: with L 0.15 inputs at the rjb level
*              (1.12 V) never beat the keeper (they need 1.25-1.30 V); L 1.0
*              evaluates from 0.95 V at tt and ss_100C.  (The hvt L 0.45-0.5
*              bin is stronger than L 0.35: avoided.)
*   MNA..MNF   nfet_01v8 0.65/0.15: widest single finger; CLK->X 247 ps tt,
*              322 ps ss_100C.
*   MPI        pfet_01v8 0.65/0.15: W 1.0 costs 1.3-1.7 fJ/cycle for < 3 % delay.
*   MNL1       nfet_01v8 0.65/0.15: a second finger costs 3 fJ/cycle for 2 %.
*   MNI        nfet_01v8 0.42/0.15: X low well within the precharge.
* Corner sizes (reports/sizing.md section 8, measured on the extraction at
* the kit's corners): the clamps (gate V_REF) are nfet_01v8_lvt 0.51/0.15
* (0.51: the widest lvt nFET in the hd nFET bands with its lvtn 0.19 clear of
* the cell edge): ~0.1 V more swing, which is what lets the precharge and the
* output pFETs (source at the clamp level) switch at ss/sf/fs -40 C.
* The keeper MPK stays pfet_01v8_hvt 0.42/1.0: L 2.0 would lower the input
* level that evaluates within the phase at fs -40 C by a further 0.075 V, but
* does not fit the upper row beside the output stage; with the lvt clamp the
* cell signs off at every corner without it (reports/corners.md).
* The @swing / @vih lines below are no longer what the sign-off checks: the
* levels of every corner are measured by the flow (checks/levels.tcl,
* sim::levels); they stay until the Liberty characterizer reads sim::levels.
* Stated swing of X (n = 0), checked on the extracted netlist: low end =
* the level 5 ns into a phase, high end = the resting level after a long idle
* (the clamp's subthreshold current alone), both rounded outwards to 0.05 V:
* @swing X tt_025C_1v80 1.05 1.45
* @swing X ss_100C_1v80 1.05 1.55
* Data inputs are also checked at the reduced-swing level of an rjb stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt rjb_and2_1 A B CLK V_REF X VGND VNB VPB VPWR
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI YN PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNL1 YN V_REF X VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
