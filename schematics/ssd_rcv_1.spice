* ssd_rcv_1 -- reduced-swing to full-swing receiver, drive 1.  Written by hand
* from the circuit, not from the layout.
*
*   AB = reduced-swing complement of A from a reordered inverter (MNL/MPI/MNI,
*   MPI body tied to its source, no static current at either input level).
*   A and AB drive a cross-coupled (DCVS) pair MN1/MN2 + MP1/MP2 to full swing;
*   once it has flipped no current flows.  X = buffered A at full swing.
*
* Sizes: see reports/sizing.md.
.subckt ssd_rcv_1 A V_REF X VGND VNB VPB VPWR
XMNL VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI AB A YC YC sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 QB AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNO X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
