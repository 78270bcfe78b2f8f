* rjb_and2_1 -- Rjoub's small-swing domino AND2 (output-only clamp; Yang/
* Kim/Cho 2004, Fig. 2), re-sized for SKY130.  Written by hand from the
* circuit, not from the layout.
*
*   PRE precharges to VPWR (full swing).  Output inverter VPWR -> MPI (gate
*   PRE) -> YN -> MNL1 (gate V_REF) -> X -> MNI -> VGND: X swings
*   0 .. V_REF - Vthn.  The keeper MPK (gate X, source VPWR) is the weak point
*   the paper names: with X high at V_REF - Vthn its Vsg = VDD - (V_REF - Vthn)
*   and it is not fully off.
*
* Sizes: see reports/sizing.md.
.subckt rjb_and2_1 A B CLK V_REF X VGND VNB VPB VPWR
XMPC PRE CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK PRE X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA PRE A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI YN PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNL1 YN V_REF X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNI X PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
