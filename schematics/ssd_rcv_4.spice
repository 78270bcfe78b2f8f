* ssd_rcv_4 -- reduced-swing to full-swing receiver, drive 4.  Written by hand
* from the circuit, not from the layout.  The circuit is ssd_rcv_1's (same
* front end and cross-coupled pair) with MN1 doubled and a 4x output inverter.
*
*   AB = reduced-swing complement of A from a reordered inverter (MNL/MPI/MNI,
*   MPI body tied to its source YC, no static current at either input level).
*   A and AB drive a cross-coupled (DCVS) pair MN1/MN2 + MP1/MP2 to full swing;
*   once it has flipped no current flows.  X = buffered A at full swing.
*
* Devices: as ssd_rcv_1 (the reasons are there; char/sizing/corners.tcl rcv,
* reports/sizing.md section 8), and
*   MN1A/B     nfet_01v8_lvt 2 x 0.59/0.15: the larger output inverter loads
*              Q; two fingers pull it down as fast as ssd_rcv_1's one does its
*              own (schematic, A 0 -> 1.0 V: A rise -> X rise 145..235 ps over
*              the corners; switching point (DC) 0.47 .. 0.68 V).
*   MNOA..D    nfet_01v8 4 x 0.42/0.15 and MPOA..D pfet_01v8 4 x 0.65/0.15:
*              four times ssd_rcv_1's output inverter (drive 4).
* Stated: A fall -> X fall within 0.6 of the precharge phase of the stated
* clock (sim::period / 2; checked by checks/sim.tcl on the extraction):
* @fall X 0.6
* Stated: no current through the cell with A held anywhere a library output
* sits (0, the low level, the reduced-swing resting levels, VDD): the VPWR
* current stays within 10 nA of the cell's leakage (checks/sim.tcl):
* @istatic A 10n
* X is full swing; A takes the library's reduced-swing level (checks/levels.tcl).
.subckt ssd_rcv_4 A V_REF X VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMPIA AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMPIB AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1A Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMN1B Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMN2 QB AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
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
