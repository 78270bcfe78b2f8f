* ssd_vref_n1 -- V_REF generator, n = 1: V_REF = VDD - 1 x Vthn, for the
* clamp gates (MNL*) of the ssd_/ssdv_ cells.  Written by hand from the
* circuit (Yang/Kim/Cho 2004: a stack of n diode-connected NMOS and a MOS
* capacitor set V_REF = VDD - n Vthn), not from the layout.
*
*   MB1: nfet_01v8 0.65/0.15, diode-connected (gate and drain VPWR, source
*   V_REF, body VGND).  The clamp device's own size, so that the drop tracks
*   the clamps' Vthn.  V_REF rests where MB1's subthreshold current meets
*   the leakage on V_REF: 1.429 V at tt_025C (schematic level; 1.239 V with
*   a 1 nA bleed, build/sizing/rec/vref.md).
*   MCA..MCD: the MOS capacitor, 4 x nfet_01v8 0.65/2.0 (gate V_REF, source
*   and drain VGND): 39.7-40.1 fF from the extracted devices against MB1's
*   0.44-0.61 fF source/drain capacitance, ratio 65-91 (rule >= 5, below).
*   The size is set by the ripple, not by the rule: MB1 only sources
*   current, so the clamp gates' coupling pulls V_REF down and the capacitor
*   holds it.  16 ssd_and2_1 cells (48 clamp gates) evaluating every 10 ns:
*   V_REF min 1.369 / 1.419 / 1.327 V against 1.429 / 1.505 / 1.372 V at rest
*   (tt_025C / ss_100C / ff_n40C: 86 mV at worst, under 5 % of VDD); 64
*   cells (192 gates): 1.319 / 1.337 / 1.281 V (168 mV)
*   (char/sizing/cells.tcl vrefcap, vreftran; schematic-level generator,
*   5 fF per output, 1.8 V).
*
* Limit: one generator serves at most 48 clamp gates (16 ssd_and2_1 cells),
* the load at which the switching dip of V_REF stays within 5 % of VDD
* (vreftran above).  The DC test below loads V_REF with those 48 clamp gates
* (nfet_01v8 0.65/0.15, drain VPWR: the largest gate leakage); the kit's
* models give these gates no measurable DC leakage (V_REF unchanged from 0 to
* 3000 gates, cells.tcl vref), so the DC level does not set the limit.
* DC V_REF on the extracted netlist, 1.8 V: 1.429 (tt_025C), 1.484
* (ss_100C), 1.372 (ff_n40C), 1.272 (ss_n40C), 1.586 V (ff_100C); bands
* rounded outwards 0.05 V:
* What it is for: the n sweep (reports/n_sweep.md) and the block tests.  No
* reduced-swing cell of this library works with its V_REF at 1.8 V:
* @status not for a working block: at 1.8 V no reduced-swing cell of this library works with V_REF from this generator (n = 1, VDD - 1 Vthn; reports/n_sweep.md); use ssd_vref_n0
* @vref
* @vref tt_025C_1v80 1.40 1.45 48
* @vref ss_100C_1v80 1.45 1.50 48
* @vref ff_n40C_1v80 1.35 1.40 48
* @vref ss_n40C_1v80 1.25 1.30 48
* @vref ff_100C_1v80 1.55 1.60 48
* The published rule: capacitor >= 5 x MB1's extracted source/drain
* capacitance (checked at each corner above):
* @capratio 5
* The limit as the load it was measured with, for the Liberty's
* max_capacitance (16 x ssd_and2_1's V_REF capacitance; max_fanout = 48):
* @vrefload ssd_and2_1 16
.subckt ssd_vref_n1 V_REF VGND VNB VPB VPWR
XMB1 VPWR VPWR V_REF VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCA VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCB VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCC VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCD VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
.ends
