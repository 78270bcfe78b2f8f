* aobuf_1 -- always-on buffer, drive 1: X = A, both stages powered from the
* always-on supply VPWRA.  Written by hand from the circuit, not from the
* layout.  For the sleep enable and the save / restore controls of a gated
* domain: X keeps its level while the switched VPWR is off.
*
*   AN = !A (MP1 / MN1), X = !AN (MP2A + MP2B / MN2).
*   The pFETs sit in an n-well island tied to VPWRA (body VPWRA), at least
*   1.27 um (nwell.2a) from the cell's VPWR well band; the cell's VPWR rail
*   and VPB band carry no device of this cell (the gated domain's own).
*
* Sizes: MP1 pfet_01v8 0.5, MN1 nfet 0.42; output MP2 2 x 0.5 (two fingers
* of the island's one p-diffusion strip, W 1.0), MN2 nfet 0.65 (drive of
* sky130_fd_sc_hd__buf_1).
* @pg aobuf
.subckt aobuf_1 A X VPWRA VGND VNB VPB VPWR
XMP1 AN A VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP2B X AN VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
