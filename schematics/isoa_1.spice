* isoa_1 -- isolation cell, clamp to 0 (AND type): X = A & !SLEEP, powered
* from the always-on supply VPWRA.  Written by hand from the circuit, not
* from the layout.  A comes from the switched domain: while VPWR is off it
* floats anywhere between 0 and VDD; SLEEP (from an aobuf) is high then.
*
*   SB = !SLEEP (MPS / MNS); Y = NAND(A, SB) (MPA MPB parallel, MNA-MNB in
*   series, A at the output side); X = !Y (MPOA + MPOB / MNOA + MNOB).
*   With SLEEP = 1, SB = 0: MNB is off and MPB holds Y at VPWRA, so X = 0
*   whatever level A floats at, and no current flows through the A devices
*   (MNA is in series with the off MNB; MPA is parallel with the on MPB).
*   The pFETs sit in an n-well island tied to VPWRA (body VPWRA).
*
* Sizes: all pfet_01v8 0.5 (MPO two fingers, W 1.0), all nfet_01v8 0.42
* (MNO two fingers, W 0.84).  The pFETs share one strip in the island
* (lower row), the nFETs one strip in the upper row, gate above gate.
* @pg iso
.subckt isoa_1 A SLEEP X VPWRA VGND VNB VPB VPWR
XMPS SB SLEEP VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMNS SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA Y A VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMPB Y SB VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMNA Y A NY VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB NY SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPOA X Y VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMPOB X Y VPWRA VPWRA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMNOA X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNOB X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
