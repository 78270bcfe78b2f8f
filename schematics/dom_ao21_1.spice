* dom_ao21_1 -- plain domino AND-OR (a21o style: X = (A1 & A2) | B1) with
* keeper (baseline family), drive 1.  Written by hand from the circuit, not
* from the layout.
*
*   CLK=0: MPC precharges PRE to VPWR, MNF is off, X = 0.
*   CLK=1: MNF on; A1=A2=1 or B1=1 discharge PRE, X rises to VPWR.
*   MPK (hvt keeper, gate X) holds PRE high against leakage while X = 0.
*
* Sizes: dom_and2_1's (reports/sizing.md says why each is what it is):
*   MNA1, MNA2 nfet_01v8 0.65/0.15 in series (the and2 branch), MNB1
*              nfet_01v8 0.65/0.15 in parallel with them, MNF the foot.
*   MPC, MPK, MNO, MPO  as dom_and2_1.
* X is full swing.
.subckt dom_ao21_1 A1 A2 B1 CLK X VGND VNB VPB VPWR
XMNA1 PRE A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N1 A2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 PRE B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNO X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
