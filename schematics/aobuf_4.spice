* aobuf_4 -- always-on buffer, drive 4: X = A, both stages powered from the
* always-on supply VPWRA.  Written by hand from the circuit, not from the
* layout.  Drives the SLEEP net of many headers / isolation cells and the
* SAVE / RESTORE nets of many retention flops; X keeps its level while the
* switched VPWR is off.
*
*   AN = !A (MP1 / MN1), X = !AN (MP2A..D / MN2A..D).
*   The pFETs sit in an n-well island tied to VPWRA (body VPWRA), at least
*   1.27 um (nwell.2a) from the cell's VPWR well band; the cell's VPWR rail
*   and VPB band carry no device of this cell.
*
* Sizes: MP1 pfet_01v8 1.0, MN1 nfet 0.65; output MP2 4 x 1.0 (W 4.0),
* MN2 4 x 0.65 (W 2.6) (drive of sky130_fd_sc_hd__buf_4).  The pFETs share
* one strip in the island (lower row), the nFETs one strip in the upper row,
* gate above gate.
* @pg aobuf
.subckt aobuf_4 A X VPWRA VGND VNB VPB VPWR
XMP1 AN A VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2B X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2C X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2D X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2A X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2C X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2D X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
