* ssd_fa_carry_1 -- proposed small-swing domino full-adder carry half (Yang/
* Kim/Cho 2004 technique), PMOS bodies tied to their sources.  Written by
* hand from the circuit, not from the layout.
*
*   Precharge: VPWR -> MNL2A/B (gate V_REF) -> XC -> MPC (gate CLK) -> CON, so
*   the precharge node CON precharges to V_REF - Vthn only.  Pull-down from
*   CON to the CLK foot MNF: A-B in series (MNA1, MNB1) in parallel with CI in
*   series with (A | B) (MNC, then MNA2/MNB2): CON falls when the majority of
*   A, B, CI is 1.  CON is also an output: the reduced-swing complement of
*   the carry for ssd_fa_sum_1 (no separate inverted inputs).
*   Keeper MPK (pfet_01v8_hvt, gate CO, source XC): Vsg = 0 when CO is high,
*   so it is off then and does not fight the evaluation.
*   Reordered output inverter: VPWR -> MNL1 (gate V_REF) -> YC -> MPI (gate
*   CON) -> CO -> MNI -> VGND; CO swings 0 .. V_REF - Vthn.
*
* Sizes (schematic-level ngspice, 1.8 V, n = 0, 5 fF on every output, 50 ps
* edges, 10 ns cycle, every vector entered from every other one;
* char/sizing/cells.tcl vec/vmin and variants of it):
*   MNL2A/B    nfet_01v8 2 x 0.65/0.15 (two fingers): CON is an output; its
*              5-ns level with 1.8 V inputs is 1.095 V (tt_025C) / 1.100 V
*              (ss_100C) with two fingers against 1.061 / 1.062 V with one,
*              for +0.4 / +0.5 fJ/cycle.
*   MPC        pfet_01v8 1.0/0.15: the same 5-ns CON level is 1.065 V (tt) /
*              1.066 V (ss_100C) at W 0.42; W 1.0 lifts it by 0.03 V for
*              +1.2 fJ/cycle.
*   MPK        pfet_01v8_hvt 0.42/0.15: source XC, off when CO is high; the
*              pull-down wins from 0.90 V inputs at tt_025C and ss_100C
*              (0.15 V margin to the 1.05 V reduced-swing level).
*   MNA1..MNF  nfet_01v8 0.65/0.15: the widest single finger of the hd nFET
*              band; CLK->CO 538 ps (1.8 V inputs) / 994 ps (1.05 V), tt_025C;
*              CLK->CON fall 59 ps / 213 ps (tt, in the carry -> sum chain).
*   MNL1A/B    nfet_01v8 2 x 0.65/0.15, MPI pfet_01v8 1.0/0.15, MNI nfet_01v8
*              0.42/0.15: the output stage of ssd_and2_1 (same load, same
*              reasons: the clamp is the rise bottleneck, MPI sees only
*              |Vgs| = YC ~ 1.1 V, CO low < 0.02 V).  E = 18.9 fJ/cycle (tt,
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
* Stated swing (n = 0), checked on the extracted netlist: low end = the
* level 5 ns into a phase, high end = the resting level after a long idle
* (the clamp's subthreshold current alone), both rounded outwards to 0.05 V.
* Measured on build/ext/ssd_fa_carry_1.pex.spice, 1.8 V and 1.05 V inputs:
*   CO   5-ns level 1.110 .. 1.119 V (tt_025C), 1.114 .. 1.127 V (ss_100C);
*        resting (DC, CLK, A, B high) 1.418 V (tt), 1.479 V (ss_100C).
*   CON  5-ns level 1.072 V (tt), 1.076 V (ss_100C), lowest with 1.8 V inputs
*        after a vector that discharged it.  CON rests at 1.410 / 1.465 V
*        (DC, precharge), and the rising CLK couples through MPC's gate
*        overlap into it when it then stays high: in the first evaluate
*        after the long idle it reads 1.581 V (tt) / 1.643 V (ss_100C).
* The bands also hold the ssdv_fa_carry_1 twin, which takes this header: its
* MPC body on VPB precharges CON more slowly (schematic: 5-ns CON level
* 1.060 V tt, 1.076 V ss_100C, against 1.095 / 1.101 V here; extraction took
* 0.02 V off ours), hence the lower CON low end; CO/high ends as
* ssd_and2_1's (ssdv_and2_1 rests at 1.508 V at ss_100C extracted).
* @swing CO tt_025C_1v80 1.05 1.45
* @swing CO ss_100C_1v80 1.05 1.55
* @swing CON tt_025C_1v80 1.00 1.60
* @swing CON ss_100C_1v80 1.00 1.65
* Data inputs are also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
* CON is the precharge node itself, meant to drive the CON pin of one sum
* half (about 1 fF plus its wire); its Liberty load axis is 1/5 of the
* library's (0.1 .. 4 fF) and its max_capacitance 4 fF:
* @loadscale CON 0.2
.subckt ssd_fa_carry_1 A B CI CLK V_REF CO CON VGND VNB VPB VPWR
XMNL2A VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL2B VPWR V_REF XC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPC CON CLK XC XC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPK CON CO XC XC sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA1 CON A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC CON CI N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N2 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N2 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNL1A VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNL1B VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI CO CON YC YC sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
