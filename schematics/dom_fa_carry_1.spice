* dom_fa_carry_1 -- plain domino full-adder carry half with keeper (baseline), drive 1.
* Written by hand from the circuit, not from the layout.
*
*   CLK low: MPC precharges CON to VPWR, MNF is off, CO = 0.  CLK high: CON
*   discharges through A.B (MNA1-MNB1) or CI.(A+B) (MNC, then MNA2 | MNB2)
*   and the clocked foot MNF, so CO = maj(A,B,CI).  CON, the precharge node,
*   is also a pin: the complement of CO, full swing, read by dom_fa_sum_1
*   (whose clock is delayed so CON has settled).
*   MPK (hvt keeper, gate CO) holds CON high against leakage while CO = 0.
*
* Sizes (schematic-level ngspice, combined models, VDD 1.8 V, 5 fF on CO and
* CON, 50 ps edges, 10 ns cycle, every vector entered from every other one:
* build/sizing/cells/vec.md and vmin_dom_fa.md; hold rows from the same
* bench, char/sizing/cells.tcl vec_deck):
*   MNA1, MNB1, MNC, MNA2, MNB2, MNF  nfet_01v8 0.65/0.15: widest single
*              finger of the nFET band; CLK->CO / CON fall 208 ps
*              tt_025C_1v80, 268 ps ss_100C_1v80 (worst vector).
*   MPC        pfet_01v8 0.42/0.15: CON back to 1.80 V well inside the 5 ns
*              precharge (tt, ss_100C); the smallest CLK load.
*   MPK        pfet_01v8_hvt 0.42/0.15: the pull-down still wins from a data
*              high of 1.25 V (tt_025C), 1.30 V (ss_100C), 1.25 V (ss_n40C),
*              i.e. >= 0.50 V margin to the full-swing inputs; CON holds a
*              500 ns evaluate at ff_100C_1v80 (CO glitch 0.001 V, CON
*              >= 1.80 V).
*   MNO / MPO  nfet_01v8 0.65 / pfet_01v8 1.00: drive comparable to
*              sky130_fd_sc_hd__and2_1 (as dom_and2_1).
*   Energy 34.0 fJ/cycle (tt), 34.7 fJ/cycle (ss_100C) over all vectors.
* CO and CON are full swing (1.80 V at both corners on the extracted netlist).
* CON is the precharge node itself, meant to drive the CON pin of one sum
* half (about 1 fF plus its wire); its Liberty load axis is 1/5 of the
* library's (0.1 .. 4 fF) and its max_capacitance 4 fF:
* @loadscale CON 0.2
.subckt dom_fa_carry_1 A B CI CLK CO CON VGND VNB VPB VPWR
XMPC CON CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK CON CO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA1 CON A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC CON CI N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N2 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N2 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNO CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
