* rjb_fa_sum_1 -- Rjoub's small-swing domino full-adder sum half (output-
* only clamp; Yang/Kim/Cho 2004, Fig. 2 applied to the sum), re-sized for
* SKY130.  Written by hand from the circuit, not from the layout.
*
*   PRE precharges to VPWR (full swing).  Pull-down PRE -> A -> B -> CI -> NF
*   and PRE -> CON -> (A | B | CI) -> NF, foot NF -> CLK -> VGND.  CON is the
*   carry half's precharge node (rjb_fa_carry_1 CON = complement of CO,
*   settled before this half's CLK rises), so S = A ^ B ^ CI.  Output
*   inverter VPWR -> MPI (gate PRE) -> YN -> MNL1 (gate V_REF) -> S -> MNI ->
*   VGND: S swings 0 .. V_REF - Vthn.  Keeper MPK (gate S, source VPWR).
*
* Sizes: the draft sizes, kept.  Schematic-level bench (char/sizing/
* cells.tcl vec and vmin; build/sizing/cells/vec.md, rjbfa_vmin.md): n = 0,
* VDD 1.8 V, 5 fF on S, 62.5 ps edges, 10 ns cycle, every vector entered
* from every other one:
*   MPC        pfet_01v8 0.42/0.15: PRE back to 1.80 V within the 5 ns
*              precharge.
*   MPK        pfet_01v8_hvt 0.42/1.0 (as rjb_and2_1): the four-high stacks
*              beat it from 1.00 V inputs (CON included) at tt_025C and
*              ss_100C, 0.05 V below the 1.05 V rjb level; with L 0.15
*              rjb_and2_1's inputs needed 1.25-1.30 V (reports/sizing.md).
*   MNA1..MNF  nfet_01v8 0.65/0.15: widest single finger; CLK -> S 167 ps
*              tt_025C, 214 ps ss_100C (1.8 V inputs), 645 / 901 ps with
*              1.05 V inputs.
*   MPI        pfet_01v8 0.65/0.15: as rjb_and2_1 (W 1.0 +1.3-1.7 fJ/cycle
*              for < 3 % delay; the rise is set by MNL1).
*   MNL1       nfet_01v8 0.65/0.15: as rjb_and2_1 (a second finger +3 fJ/cycle
*              for 2 %).
*   MNI        nfet_01v8 0.42/0.15: S low (< 0.001 V) well within the
*              precharge.
*   23.7 fJ/cycle at tt_025C with 1.8 V inputs (19.4 fJ with 1.05 V).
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
* Stated swing of S (n = 0), from the extracted netlist, rounded outwards to
* 0.05 V: low end = the lowest high level 5 ns into the evaluate (checks/sim.tcl
* samples, 1.8 V and 1.05 V inputs: 1.100 V tt_025C, 1.096 V ss_100C), high
* end = the resting level after a long idle (DC, the clamp's subthreshold
* current alone: 1.410 V tt_025C, 1.462 V ss_100C).
* @swing S tt_025C_1v80 1.05 1.45
* @swing S ss_100C_1v80 1.05 1.50
* Data inputs (CON included) are also checked at the reduced-swing level of
* an rjb stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
* CON is driven by the carry half's CON; its level is the one that output
* states (for the Liberty: one level name on both ends of the net):
* @driver CON rjb_fa_carry_1 CON
.subckt rjb_fa_sum_1 A B CI CON CLK V_REF S VGND VNB VPB VPWR
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNA1 PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1 N2 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNK PRE CON N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N3 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N3 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2 N3 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI YN PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNL1 YN V_REF S VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNI S PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
