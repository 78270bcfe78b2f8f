* hdr_hvt_8 -- power-switch header: 8 x pfet_01v8_hvt 1.0/0.15 in parallel (W 8.0 um)
* from the always-on supply VPWRA (source) to the cell's VPWR rail (drain),
* which is the switched (virtual) supply of the gated domain.  Written by
* hand from the circuit, not from the layout.
*
*   SLEEP drives the gates directly: SLEEP = 0 header on, SLEEP = 1 off.
*   Bodies on VPWRA: the devices sit in an n-well island tied to VPWRA, at
*   least 1.27 um (nwell.2a) from the cell's VPWR well band (VPB), which is
*   the gated domain's well (tied to the switched VPWR by the rows' tap
*   cells).  A body on the switched VPWR would forward-bias the source
*   junction once VPWR falls.
*
* Stated figures (the simulation check measures them on the extraction):
*   Ron: VPWRA 1.80 V, SLEEP 0, VPWR held 50 mV below VPWRA; Ron = 50 mV / I.
*   Ioff: SLEEP = VPWRA = 1.80 V, VPWR at 0 (collapsed rail), current out of
*   VPWRA.
* Bounds (design targets; schematic level: Ron 537 / 622 ohm, Ioff 12.1 / 12.5 pA
* at tt_025C / ss_100C):
* @ron tt_025C_1v80 600
* @ron ss_100C_1v80 700
* @ioff tt_025C_1v80 20e-12
* @ioff ss_100C_1v80 20e-12
* @pg header
.subckt hdr_hvt_8 SLEEP VPWRA VGND VNB VPB VPWR
XMP1 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP5 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP6 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP7 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP8 VPWR SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
