* rdfrtp_1 -- retention D flip-flop, positive edge, active-low asynchronous
* reset (as sky130_fd_sc_hd__dfrtp), with a balloon latch on the always-on
* supply VPWRA that keeps the state while VPWR (the gated rail) is off.
* Written by hand from the circuit, not from the layout.
*
*   ckb = !CLK (MPC1 / MNC1; CLK itself is the other clock phase);
*   rst = !RESET_B (MPR / MNR).
*   master: a = !D through a clocked inverter open while CLK = 0 (MP1 MP2 /
*           MN1 MN2); b = NOR(a, rst) (MP3 MP4 / MN3 MN4); feedback b -> a
*           clocked inverter open while CLK = 1 (MP5 MP6 / MN5 MN6).
*   slave:  s = !b through a clocked inverter open while CLK = 1 (MP7 MP8 /
*           MN7 MN8); t = NOR(s, rst) (MP9 MP10 / MN9 MN10); feedback t -> s
*           open while CLK = 0 (MP11 MP12 / MN11 MN12).  Q = !s = t
*           (MPQA MPQB / MNQA MNQB, two fingers).
*   balloon (VPWRA): cross-coupled bq / bqb, weak hvt pull-ups in an n-well
*           island tied to VPWRA (MPB1 MPB2), pull-downs MNB1 MNB2.
*   save:    SAVE = 1 passes t into bq (MNS1) and s into bqb (MNS2): the
*           side at 0 pulls its balloon node down, the balloon completes
*           the other side; bq then holds Q.  With SAVE = 0 the balloon is
*           isolated (two nFETs off), whatever VPWR does.
*   restore: RESTORE = 1 (tail MNR3) pulls s low through MNR1 when bq = 1,
*            or t low through MNR2 when bqb = 1; the slave's own loop then
*            settles to Q = bq.  The pull-downs overpower the slave's
*            two-series pull-ups (ratioed write, as in an SRAM cell).
*
* Required sequence (SAVE, RESTORE active high, from aobuf cells on VPWRA):
* CLK low and RESET_B high from before SAVE rises until after RESTORE
* falls.  SAVE pulse >= 1 ns while VPWR is up; then VPWR may be switched off
* (headers, SLEEP = 1).  After wake (SLEEP = 0), RESTORE pulse >= 1 ns once
* VPWR is back at VDD; the first CLK rise >= 1 ns after RESTORE falls.
* SAVE and RESTORE low at all other times.  (checks/simseq.tcl runs exactly
* this with 1 ns pulses, 2.5 ns from VPWR back at VDD to RESTORE.)
* SAVE edge at the pin: 0.2 ns 0-100 % at most (0.16 ns 10-90 %).  The save
* is ratioed: while SAVE rises, MNS1 / MNS2 also let a balloon holding the
* other value pull the slave's 1 node (t or s, held by two series pFETs)
* down.  Saving into a balloon holding the other value, on the extraction
* (linear SAVE ramps): 0.2 ns passes at tt 25, ss 100, ff -40, sf 25,
* fs 25 C; 0.5 ns fails at ff -40 C; 1 ns fails at tt, sf and fs 25 C.  Drive
* SAVE from an aobuf_4 (blocks/pg checks the edge at the flops).  A save
* that only gates pull-downs with the slave's nodes (as the restore does)
* would lift the limit: reports/gaps.md.
*
* Sizes (schematic-level runs, 1.8 V): every latch / gate device nfet 0.42,
* pfet 0.42 / 0.15; output MPQ 2 x 0.42 / MNQ 2 x 0.42.  Balloon pull-ups
* pfet_01v8_hvt 0.42/0.15 (low leakage on VPWRA); save / restore nfet
* 0.42/0.15.
* @pg retff
.subckt rdfrtp_1 CLK D RESET_B SAVE RESTORE Q VPWRA VGND VNB VPB VPWR
XMPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNR rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 a CLK p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 a ckb n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 p3 a VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 b rst p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 b rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 p5 b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP6 a ckb p5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 a CLK n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n5 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 p7 b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP8 s ckb p7 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 s CLK n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n7 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 p9 s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP9 t rst p9 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 t s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 t rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 p11 t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP12 s CLK p11 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN12 s ckb n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n11 t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQA Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPQB Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNQA Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNQB Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 bq bqb VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB1 bq bqb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 bqb bq VPWRA VPWRA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB2 bqb bq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS1 bq SAVE t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2 bqb SAVE s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR1 s bq y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR2 t bqb y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR3 y RESTORE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
