* ssd_inv_rs_1 -- reordered reduced-swing inverter (Yang/Kim/Cho 2004, Fig. 3,
* MNL1/MPI1/MNI1), PMOS body tied to its source.  Written by hand from the
* circuit, not from the layout.
*
*   VPWR -> MNL (gate V_REF) -> YC -> MPI (gate A, body YC) -> Y -> MNI -> VGND
*   Y swings 0 .. V_REF - Vthn(body effect).  When A is high at the reduced
*   level (= YC), MPI has Vsg = 0 and is off: no static current with a
*   reduced-swing input.
*
* Sizes (schematic-level runs, 1.8 V, 5 fF, 50 ps edges: reports/sizing.md):
*   MNLA/B     nfet_01v8 2 x 0.65/0.15 (two fingers): Y reaches 1.14 V in 5 ns
*              at tt and ss_100C.
*   MPIA/B     pfet_01v8_hvt 2 x 0.6/0.15 (two fingers: an island holds at most
*              1.03 um of p-diffusion in one finger): with a reduced-swing input |Vgs| is
*              ~0.2 V; hvt cuts the static current from 0.85 / 4.9 nA
*              (pfet_01v8) to 0.00 / 0.08 nA (tt / ss_100C).  (Beyond the
*              mission's device list, which names hvt for keepers and headers:
*              chosen for the no-static-current property the cell exists for.)
*   MNI        nfet_01v8 0.42/0.15: Y falls in 140 ps (tt), 217 ps (ss_100C).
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
.subckt ssd_inv_rs_1 A V_REF Y VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XMPIA Y A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMPIB Y A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMNI Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
