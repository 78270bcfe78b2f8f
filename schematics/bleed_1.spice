* bleed_1 -- rail bleeder: one nfet_01v8 from the cell's VPWR rail (the
* switched, virtual supply of a gated domain) to VGND, gate on SLEEP.
* Written by hand from the circuit, not from the layout.
*
*   SLEEP = 1 (from an aobuf on VPWRA, the headers off): the nFET pulls the
*   switched rail to VGND, so the gated domain's state and nodes go to a
*   known 0 instead of the level where the headers' off-leakage balances
*   the domain's own (the extracted ssd Braun settles near 0.15 V at
*   tt 25 C with hdr_hvt_8 headers and falls by less than 1 V in 400 us).
*   SLEEP = 0: off; its leakage is the figure that matters while awake.
*   Sleep current with bleeders on: the headers' off-leakage into VGND.
*
* Stated figures (the simulation check measures them on the extraction):
*   Ron: SLEEP = 1.80 V, VPWR held at 50 mV; Ron = 50 mV / I.
*   Ioff: SLEEP 0, VPWR at 1.80 V, the current into VPWR.
* Bounds (design targets; W 0.65 / L 0.15; extracted: Ron 1451 / 2097 ohm,
* Ioff 0.12 / 4.7 pA at tt_025C / ss_100C):
* @ron tt_025C_1v80 2000
* @ron ss_100C_1v80 3000
* @ioff tt_025C_1v80 2e-12
* @ioff ss_100C_1v80 50e-12
* @pg bleeder
.subckt bleed_1 SLEEP VGND VNB VPB VPWR
XMN1 VPWR SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
