* ssd_fa_sum_1 -- proposed small-swing domino full-adder sum half (Yang/Kim/Cho
* 2004 technique), PMOS bodies tied to their sources.  Written by hand from
* the circuit, not from the layout.
*
*   Precharge: VPWR -> MNL2 (gate V_REF) -> XC -> MPC (gate CLK) -> PRE, so PRE
*   precharges to V_REF - Vthn only.  Pull-down from PRE to the CLK foot MNF:
*   A-B-CI in series (MNA1, MNB1, MNC1) in parallel with CON in series with
*   (A | B | CI) (MNK, then MNA2/MNB2/MNC2): S = A&B&CI | (A|B|CI)&CON, the
*   sum when CON is the carry half's precharge node (~majority, reduced
*   swing; no separate inverted inputs).  CLK is the delayed clock (CLKD of
*   ssd_clkdly_1), so CON has settled when the sum half evaluates.
*   Keeper MPK (pfet_01v8_hvt, gate S, source XC): Vsg = 0 when S is high, so
*   it is off then and does not fight the evaluation.
*   Reordered output inverter: VPWR -> MNL1 (gate V_REF) -> YC -> MPI (gate
*   PRE) -> S -> MNI -> VGND; S swings 0 .. V_REF - Vthn.
*
* Sizes (schematic-level ngspice, 1.8 V, n = 0, 5 fF on every output, 50 ps
* edges, 10 ns cycle, every vector entered from every other one;
* char/sizing/cells.tcl vec/vmin/chain and variants of them):
*   MNL2       nfet_01v8 0.65/0.15, one finger: a second finger slows CLK->S
*              778 -> 799 ps (tt_025C) and 854 -> 883 ps (ss_100C) with 1.05 V
*              inputs, +0.2 fJ/cycle, S level unchanged.
*   MPC        pfet_01v8 1.0/0.15: in the chain carry -> ssd_clkdly_1 -> sum
*              (1.8 V inputs) the S glitch in sum-0 evaluates is 0.035 V (tt) /
*              0.112 V (ss_100C) at W 1.0 against 0.273 / 0.565 V at W 0.42
*              (over the 0.3 V limit at ss_100C); 0.42 would be 30-110 ps
*              faster and 2.6 fJ/cycle cheaper, but the precharge node must
*              hold against the race with CON.
*   MPK        pfet_01v8_hvt 0.42/0.15: source XC, off when S is high; the
*              pull-down wins from 0.85 V inputs at tt_025C and ss_100C
*              (0.20 V margin to the 1.05 V reduced-swing level).
*   MNA1..MNF  nfet_01v8 0.65/0.15: the widest single finger of the hd nFET
*              band; CLK->S 513 ps (1.8 V inputs) / 778 ps (1.05 V), tt_025C.
*   MNL1A/B    nfet_01v8 2 x 0.65/0.15, MPI pfet_01v8 1.0/0.15, MNI nfet_01v8
*              0.42/0.15: the output stage of ssd_and2_1 (same load, same
*              reasons: the clamp is the rise bottleneck, MPI sees only
*              |Vgs| = YC ~ 1.1 V, S low < 0.02 V).  E = 14.3 fJ/cycle (tt,
*              1.05 V inputs).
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
* Stated swing of S (n = 0), checked on the extracted netlist: low end =
* the level 5 ns into a phase, high end = the resting level after a long idle
* (the clamp's subthreshold current alone), both rounded outwards to 0.05 V.
* Measured on build/ext/ssd_fa_sum_1.pex.spice: 5-ns level 1.110 .. 1.119 V
* (tt_025C), 1.115 .. 1.127 V (ss_100C), with 1.8 V and 1.05 V inputs; resting
* level (DC, CLK and the inputs high) 1.418 V (tt_025C), 1.479 V (ss_100C).
* The bands also hold the ssdv_fa_sum_1 twin, which takes this header
* (schematic: 5-ns level 1.115 V, resting 1.423 / 1.496 V; ssdv_and2_1, the
* same output stage, rests at 1.508 V at ss_100C extracted); they are
* ssd_and2_1's:
* @swing S tt_025C_1v80 1.05 1.45
* @swing S ss_100C_1v80 1.05 1.55
* Data inputs (A, B, CI and CON) are also checked at the reduced-swing level
* of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
* CON is driven by the carry half's CON; its level is the one that output
* states (for the Liberty: one level name on both ends of the net):
* @driver CON ssd_fa_carry_1 CON
.subckt ssd_fa_sum_1 A B CI CON CLK V_REF S VGND VNB VPB VPWR
XMNL2 VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC PRE CLK XC XC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPK PRE S XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA1 PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1 N2 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNK PRE CON N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N3 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N3 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2 N3 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI S PRE YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI S PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
