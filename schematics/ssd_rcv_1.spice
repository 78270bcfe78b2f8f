* ssd_rcv_1 -- reduced-swing to full-swing receiver, drive 1.  Written by hand
* from the circuit, not from the layout.
*
*   AB = reduced-swing complement of A from a reordered inverter (MNL/MPI/MNI,
*   MPI body tied to its source, no static current at either input level).
*   A and AB drive a cross-coupled (DCVS) pair MN1/MN2 + MP1/MP2 to full swing;
*   once it has flipped no current flows.  X = buffered A at full swing.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MNLA/B     nfet_01v8 2 x 0.65/0.15 (two fingers): AB rises faster,
*              A fall -> X fall 842 -> 784 ps (tt).
*   MPIA/B     pfet_01v8_hvt 2 x 0.6/0.15 (two fingers: an island holds at most
*              1.03 um of p-diffusion in one finger): static VPWR current with A at the ssd
*              level 0.67 / 4.0 nA (pfet_01v8) -> -0.02 / 0.06 nA (tt / ss_100C).
*   MNI        nfet_01v8 0.42/0.15: 0.65 does not lower the working level.
*   MN1, MN2   nfet_01v8 0.65/0.15: widest single finger; works from A = 0.90 V
*              (tt), 0.85 V (ss_100C): 0.24 / 0.29 V margin at the ssd level.
*   MP1, MP2   pfet_01v8 0.42/0.5: L 0.15-0.35 does not lower the working
*              level; 0.5 gives the fastest fall at ss_n40C.
*   MNO / MPO  nfet 0.42 / pfet_01v8 0.65: A rise -> X rise 143 ps (tt),
*              173 ps (ss_100C) into 5 fF.
* X is full swing.  A is also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_rcv_1 A V_REF X VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPIA AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMPIB AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 QB AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNO X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
