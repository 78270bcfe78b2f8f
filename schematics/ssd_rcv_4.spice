* ssd_rcv_4 -- reduced-swing to full-swing receiver, drive 4.  Written by hand
* from the circuit, not from the layout.  The circuit is ssd_rcv_1's (same
* front end and cross-coupled pair) with MN1 doubled and a 4x output inverter.
*
*   AB = reduced-swing complement of A from a reordered inverter (MNL/MPI/MNI,
*   MPI body tied to its source YC, no static current at either input level).
*   A and AB drive a cross-coupled (DCVS) pair MN1/MN2 + MP1/MP2 to full swing;
*   once it has flipped no current flows.  X = buffered A at full swing.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF on X, 62.5 ps A edges, unless
* marked "extracted": build/ext/ssd_rcv_4.pex.spice, same bench):
*   MNLA/B     nfet_01v8 2 x 0.65/0.15, as ssd_rcv_1 (AB rise through the clamp).
*   MPIA/B     pfet_01v8_hvt 2 x 0.6/0.15, as ssd_rcv_1 (two fingers: an island
*              holds at most 1.03 um of p-diffusion in one finger).
*   MNI        nfet_01v8 0.42/0.15, as ssd_rcv_1.
*   MN1A/B     nfet_01v8 2 x 0.65/0.15 (two fingers): with one finger the pair
*              works from A = 0.90 V (tt) / 0.85 V (ss_100C) and A rise -> X
*              rise at A = 1.05 V is 253 / 325 ps; with two, 0.80 / 0.80 V and
*              132 / 159 ps (tt / ss_100C).
*   MN2        nfet_01v8 0.65/0.15, MP1, MP2 pfet_01v8 0.42/0.5: as ssd_rcv_1.
*   MNOA..D    nfet_01v8 4 x 0.42/0.15 and MPOA..D pfet_01v8 4 x 0.65/0.15:
*              four times ssd_rcv_1's output inverter (drive 4).  Extracted,
*              A = 1.05 / 1.80 V: A rise -> X rise 168 / 62 ps (tt), 206 / 74 ps
*              (ss_100C) into 5 fF; 215 / 94 ps (tt), 267 / 111 ps (ss_100C)
*              into 20 fF (ssd_rcv_1 extracted, 20 fF: 431 / 234, 525 / 270 ps).
*   A fall -> X fall is set by the front end (AB rises through the clamp and
*   the hvt MPI), not by the output stage: extracted 1.61 ns (tt), 1.64 ns
*   (ss_100C) into 5 fF, 1.62 / 1.67 ns into 20 fF (ssd_rcv_1: 1.57 / 1.71 ns).
* Lowest working A high (extracted, n = 0, V_REF = VPWR = 1.8 V, A steps of
* 50 mV, pass = X > 1.62 V after 500 ns of A high and < 0.18 V after 500 ns of
* A low, both edges switch): 0.85 V at tt_025C_1v80, 0.80 V at ss_100C_1v80
* (0.20 / 0.25 V below the ssd level 1.05 V).
* Static current (extracted, mean over the last 50 ns of each level, drawn
* from VPWR): A = 1.05 V: 0.01 nA (tt), 1.5 nA (ss_100C); A = 0: 0.8 nA (tt),
* 5.4 nA (ss_100C) -- leakage only, no static path at either level.
* X is full swing.  A is also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssd_rcv_4 A V_REF X VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPIA AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMPIB AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1A Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1B Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 QB AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNOA X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNOB X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNOC X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNOD X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPOA X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPOB X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPOC X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPOD X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
