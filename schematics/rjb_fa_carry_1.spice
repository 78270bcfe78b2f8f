* rjb_fa_carry_1 -- Rjoub's small-swing domino full-adder carry half (output-
* only clamp; Yang/Kim/Cho 2004, Fig. 2 applied to the carry), re-sized for
* SKY130.  Written by hand from the circuit, not from the layout.
*
*   CON precharges to VPWR (full swing) and is the complement of CO: the sum
*   half (rjb_fa_sum_1) takes it as its CON input.  Pull-down CON -> A -> B
*   -> NF and CON -> CI -> (A | B) -> NF, foot NF -> CLK -> VGND (majority).
*   Output inverter VPWR -> MPI (gate CON) -> YN -> MNL1 (gate V_REF) -> CO
*   -> MNI -> VGND: CO swings 0 .. V_REF - Vthn.  Keeper MPK (gate CO,
*   source VPWR), not fully off while CO is high at V_REF - Vthn.
*
* Sizes: the draft sizes, kept.  Schematic-level bench (char/sizing/
* cells.tcl vec and vmin; build/sizing/cells/vec.md, rjbfa_vmin.md): n = 0,
* VDD 1.8 V, 5 fF on CO and CON, 62.5 ps edges, 10 ns cycle, every vector
* entered from every other one:
*   MPC        pfet_01v8 0.42/0.15: CON back to 1.80 V within the 5 ns
*              precharge (extracted: 1.799 V at tt_025C and ss_100C).
*   MPK        pfet_01v8_hvt 0.42/1.0 (as rjb_and2_1): the pull-down beats it
*              from 0.95 V inputs at tt_025C and ss_100C (0.10 V below the
*              1.05 V rjb level); with L 0.15 rjb_and2_1's inputs
*              needed 1.25-1.30 V (reports/sizing.md).
*   MNA1..MNF  nfet_01v8 0.65/0.15: widest single finger; CLK -> CO 199 ps
*              tt_025C, 255 ps ss_100C (1.8 V inputs), 773 / 1012 ps with
*              1.05 V inputs.
*   MPI        pfet_01v8 0.65/0.15: as rjb_and2_1 (W 1.0 +1.3-1.7 fJ/cycle
*              for < 3 % delay; the rise is set by MNL1).
*   MNL1       nfet_01v8 0.65/0.15: as rjb_and2_1 (a second finger +3 fJ/cycle
*              for 2 %).
*   MNI        nfet_01v8 0.42/0.15: CO low (< 0.001 V) well within the
*              precharge.
*   29.6 fJ/cycle at tt_025C with 1.8 V inputs (28.7 fJ with 1.05 V).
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
* Stated swing of CO (n = 0), from the extracted netlist, rounded outwards to
* 0.05 V: low end = the lowest high level 5 ns into the evaluate (checks/sim.tcl
* samples, 1.8 V and 1.05 V inputs: 1.100 V tt_025C, 1.097 V ss_100C), high
* end = the resting level after a long idle (DC, the clamp's subthreshold
* current alone: 1.410 V tt_025C, 1.462 V ss_100C).  CON is full swing.
* @swing CO tt_025C_1v80 1.05 1.45
* @swing CO ss_100C_1v80 1.05 1.50
* Data inputs are also checked at the reduced-swing level of an rjb stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
* CON is the precharge node itself, meant to drive the CON pin of one sum
* half (about 1 fF plus its wire); its Liberty load axis is 1/5 of the
* library's (0.1 .. 4 fF) and its max_capacitance 4 fF:
* @loadscale CON 0.2
.subckt rjb_fa_carry_1 A B CI CLK V_REF CO CON VGND VNB VPB VPWR
XMPC CON CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK CON CO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNA1 CON A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC CON CI N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N2 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N2 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI YN CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNL1 YN V_REF CO VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNI CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
