* dom_and2_1 -- plain domino AND2 with keeper (baseline), drive 1.
* Written by hand from the circuit (Yang/Kim/Cho 2004, Fig. 1), not from the layout.
*
*   CLK=0: MPC precharges PRE to VPWR, MNF is off, X = 0.
*   CLK=1: MNF on; A=B=1 discharge PRE, X rises to VPWR.
*   MPK (hvt keeper, gate X) holds PRE high against leakage while X = 0.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MNA, MNB, MNF  nfet_01v8 0.65/0.15: widest single finger of the nFET band;
*                  CLK->X 117 ps tt_025C_1v80, 145 ps ss_100C_1v80.
*   MPC            pfet_01v8 0.42/0.15: PRE back to 1.80 V well inside a 5 ns
*                  precharge at every corner; smallest CLK load.
*   MPK            pfet_01v8_hvt 0.42/0.15: full-swing inputs still win down to
*                  1.30 V at ss_100C (0.50 V margin); PRE holds 500 ns at ff_100C.
*   MNO / MPO      nfet 0.65 / pfet_01v8 1.00: drive comparable to
*                  sky130_fd_sc_hd__and2_1.
* X is full swing.
.subckt dom_and2_1 A B CLK X VGND VNB VPB VPWR
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNO X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
