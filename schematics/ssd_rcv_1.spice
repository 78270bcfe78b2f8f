* ssd_rcv_1 -- reduced-swing to full-swing receiver, drive 1.  Written by hand
* from the circuit, not from the layout.
*
*   AB = reduced-swing complement of A from a reordered inverter (MNL/MPI/MNI,
*   MPI body tied to its source, no static current at either input level).
*   A and AB drive a cross-coupled (DCVS) pair MN1/MN2 + MP1/MP2 to full swing;
*   once it has flipped no current flows.  X = buffered A at full swing.
*
* Devices (corner study, char/sizing/corners.tcl rcv, schematic level, 1.8 V,
* 5 fF, A 0 -> 1.0 V in 0.3 ns; reports/sizing.md section 8):
*   MNLA/B     nfet_01v8_lvt 2 x 0.515/0.15: the clamp that feeds the front
*              end (0.515: the widest lvt nFET whose lvtn stays 0.19 from the
*              cell edge in the hd nFET band; tech/template.tcl).  lvt raises YC by ~0.1 V, and with it the overdrive of the
*              hvt MPI whose source it is: A fall -> X fall at ss_n40C 8.2 ->
*              2.8 ns, fs_n40C (never) -> 0.9 ns.
*   MPIA/B     pfet_01v8_hvt 2 x 0.6/0.15 (two fingers: an island holds at most
*              1.03 um of p-diffusion in one finger): hvt keeps the current
*              small while A sits a little below YC (A at 1.3 V: 20 nA at
*              ff_125C; pfet_01v8 would draw uA).
*   MNI        nfet_01v8 0.42/0.15.
*   MN1, MN2   nfet_01v8_lvt 0.59/0.15 (the widest in the upper nFET band
*              with the lvtn off the top edge and 0.34 from the n-well): with nfet_01v8 the pair could not
*              flip against the fast pFETs at fs_n40C (A at 1.0 V: no switch
*              in 20 ns); lvt: switching point (DC) 0.68 V there, 0.47 ..
*              0.68 V over the 16 corners.
*   MP1, MP2   pfet_01v8 0.42/0.5: L 1.0 doubles the A fall -> X fall delay
*              (ss_n40C 2.8 -> 3.1 ns, tt 0.55 -> 0.94 ns) for no gain in the
*              switching point.
*   MNO / MPO  nfet 0.42 / pfet_01v8 0.65: A rise -> X rise 180..300 ps.
* Stated: A fall -> X fall within 0.6 of the precharge phase of the stated
* clock (sim::period / 2; checked by checks/sim.tcl on the extraction):
* @fall X 0.6
* Stated: no current through the cell with A held anywhere a library output
* sits (0, the low level, the reduced-swing resting levels, VDD): the VPWR
* current stays within 10 nA of the cell's leakage (checks/sim.tcl):
* @istatic A 10n
* X is full swing; A takes the library's reduced-swing level (checks/levels.tcl).
.subckt ssd_rcv_1 A V_REF X VGND VNB VPB VPWR
XMNLA VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMNLB VPWR V_REF YC VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMPIA AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMPIB AB A YC YC sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMN2 QB AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XMP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNO X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
