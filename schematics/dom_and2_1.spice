* dom_and2_1 -- plain domino AND2 with keeper (baseline), drive 1.
* Written by hand from the circuit (Yang/Kim/Cho 2004, Fig. 1), not from the layout.
*
*   CLK=0: MPC precharges PRE to VPWR, MNF is off, X = 0.
*   CLK=1: MNF on; A=B=1 discharge PRE, X rises to VPWR.
*   MPK (hvt keeper, gate X) holds PRE high against leakage while X = 0.
*
* Sizes (SKY130, 1.8 V; see reports/sizing.md for the runs):
*   MNA, MNB, MNF  nfet_01v8 W=0.65 L=0.15: widest nFET the hd-style nsdm
*                  band takes in one finger; three in series still discharge
*                  PRE in the time the keeper allows.
*   MPC            pfet_01v8 W=0.42 L=0.15: minimum width; precharge has the
*                  whole CLK-low phase, so it need not be fast.
*   MPK            pfet_01v8_hvt W=0.42 L=0.15: weak keeper, < 1/10 of the
*                  pull-down stack, so evaluation wins at ss.
*   MNO / MPO      output inverter nfet_01v8 W=0.65 / pfet_01v8 W=1.00,
*                  drive comparable to sky130_fd_sc_hd__and2_1.
.subckt dom_and2_1 A B CLK X VGND VNB VPB VPWR
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNO X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
