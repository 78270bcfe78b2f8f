* ssdv_inv_rs_1 -- reordered reduced-swing inverter with the PMOS body on VPB
* (VPWR): the ssdv_ twin of ssd_inv_rs_1, hand-written because its pull-up
* differs (see below).  Written from the circuit, not from the layout.
*
*   VPWR -> MNL (gate V_REF) -> YC -> MPI (gate A, body VPB) -> Y -> MNI -> VGND
*   Y swings 0 .. V_REF - Vthn.  With the body on VPWR, MPI's threshold rises
*   by the body effect when its source sits at YC, which already keeps it off
*   with a reduced-swing input.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MNLA/B     nfet_01v8 2 x 0.65/0.15 (two fingers): as ssd_inv_rs_1.
*   MPI        pfet_01v8 1.0/0.15: the body on VPWR limits the static current to
*              0.23 / 1.46 nA (tt / ss_100C); hvt would slow the Y rise to
*              1.85 ns; 1.0 is the widest pFET of the full-plan band.
*   MNI        nfet_01v8 0.42/0.15: as ssd_inv_rs_1.
* Corner sizes (reports/sizing.md section 8, measured on the extraction at
* the kit's corners): the clamps (gate V_REF) are nfet_01v8_lvt 0.51/0.15
* (0.51: the widest lvt nFET in the hd nFET bands with its lvtn 0.19 clear of
* the cell edge): ~0.1 V more swing, which is what lets the precharge and the
* output pFETs (source at the clamp level) switch at ss/sf/fs -40 C.
* The @swing / @vih lines below are no longer what the sign-off checks: the
* levels of every corner are measured by the flow (checks/levels.tcl,
* sim::levels); they stay until the Liberty characterizer reads sim::levels.
* Stated swing of Y (n = 0), checked on the extracted netlist: low end =
* the level 5 ns into a phase, high end = the resting level after a long idle
* (the clamp's subthreshold current alone), both rounded outwards to 0.05 V:
* @swing Y tt_025C_1v80 1.05 1.45
* @swing Y ss_100C_1v80 1.05 1.55
* A is also checked at the reduced-swing level of an ssd stage:
* @vih tt_025C_1v80 1.05
* @vih ss_100C_1v80 1.05
.subckt ssdv_inv_rs_1 A V_REF Y VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPI Y A YC VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNI Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
