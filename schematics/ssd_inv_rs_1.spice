* ssd_inv_rs_1 -- reordered reduced-swing inverter (Yang/Kim/Cho 2004, Fig. 3,
* MNL1/MPI1/MNI1), PMOS body tied to its source.  Written by hand from the
* circuit, not from the layout.
*
*   VPWR -> MNL (gate V_REF) -> YC -> MPI (gate A, body YC) -> Y -> MNI -> VGND
*   Y swings 0 .. V_REF - Vthn(body effect).  When A is high at the reduced
*   level (= YC), MPI has Vsg = 0 and is off: no static current with a
*   reduced-swing input.
*
* Sizes: see reports/sizing.md.
.subckt ssd_inv_rs_1 A V_REF Y VGND VNB VPB VPWR
XMNL VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI Y A YC YC sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNI Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
