* dom_fa_sum_1 -- plain domino full-adder sum half with keeper (baseline), drive 1.
* Written by hand from the circuit, not from the layout.
*
*   CLK (a delayed clock, CLKD of ssd_clkdly_1, so that CON from
*   dom_fa_carry_1 has settled) low: MPC precharges PRE to VPWR, MNF is off,
*   S = 0.  CLK high: PRE discharges through
*     A.B.CI      (MNA1-MNB1-MNC1 in series), or
*     CON.(A+B+CI) (MNK, then MNA2 | MNB2 | MNC2 in parallel)
*   and the clocked foot MNF; with CON = ~maj(A,B,CI) this is S = A^B^CI.
*   MPK (hvt keeper, gate S) holds PRE high against leakage while S = 0.
*
* Sizes (schematic-level ngspice, combined models, VDD 1.8 V, 5 fF on S,
* 50 ps edges, 10 ns cycle, every vector entered from every other one:
* build/sizing/cells/vec.md; keeper and hold rows from the same bench,
* char/sizing/cells.tcl vec_deck, inputs swept to 1.80 V):
*   MNA1..MNC1, MNK, MNA2..MNC2, MNF  nfet_01v8 0.65/0.15: widest single
*              finger of the nFET band; CLK->S 175 ps tt_025C_1v80, 227 ps
*              ss_100C_1v80 (worst vector).
*   MPC        pfet_01v8 0.42/0.15: as in dom_fa_carry_1 (CON there back to
*              1.80 V at the end of every 5 ns precharge, tt and ss_100C);
*              here S is back to 0.000 V at every precharge end; the
*              smallest CLK load.
*   MPK        pfet_01v8_hvt 0.42/0.15: the pull-down still wins from a data
*              high of 1.40 V (tt_025C), 1.45 V (ss_100C), 1.35 V (ss_n40C),
*              i.e. >= 0.35 V margin to the full-swing inputs; PRE holds a
*              500 ns evaluate at ff_100C_1v80 (S glitch 0.002 V).
*   MNO / MPO  nfet_01v8 0.65 / pfet_01v8 1.00: drive comparable to
*              sky130_fd_sc_hd__and2_1 (as dom_and2_1).
*   Energy 26.7 fJ/cycle (tt), 27.1 fJ/cycle (ss_100C) over all vectors.
* S is full swing (1.80 V at both corners on the extracted netlist).
* CON is driven by the carry half's CON; its level is the one that output
* states (for the Liberty: one level name on both ends of the net):
* @driver CON dom_fa_carry_1 CON
.subckt dom_fa_sum_1 A B CI CON CLK S VGND VNB VPB VPWR
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA1 PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1 N2 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNK PRE CON N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N3 A NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N3 B NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2 N3 CI NF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF NF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNO S PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO S PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
