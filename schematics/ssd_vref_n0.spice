* ssd_vref_n0 -- V_REF generator, n = 0: V_REF = VDD - 0 x Vthn = VDD, for the
* clamp gates (MNL*) of the ssd_/ssdv_ cells.  Written by hand from the
* circuit (Yang/Kim/Cho 2004: a stack of n diode-connected NMOS and a MOS
* capacitor set V_REF = VDD - n Vthn), not from the layout.
*
*   MB0: an always-on pfet_01v8_hvt (gate VGND) from VPWR to V_REF, body VPB.
*   For n = 0 the stack of diodes is empty and V_REF is VDD; it is still a
*   device and not a wire to VPWR because
*     - V_REF stays a net and a pin of its own (met2, its own track), the same
*       interface as ssd_vref_n1: the two generators swap without touching
*       the block, and V_REF's charge can be measured apart from VPWR; a wire
*       would make one net with two pin names (VPWR on met1 rails, V_REF on a
*       met2 pin), which LVS and the router would have to be told about;
*     - the clamp gates are not tied straight to a rail (the tie-cell rule of
*       standard-cell libraries, as sky130_fd_sc_hd__conb does);
*     - MB0's on-resistance and the capacitor form a local RC: the clamp
*       gates' coupling charge is supplied by the capacitor, not by the rail.
*   DC it passes no current (V_REF drives gates only), so V_REF = VDD exactly
*   (1.800 V at every corner below); the hvt flavour (the library's header
*   and keeper device) costs nothing in level.  Minimum width 0.42.
*   MCA..MCD: the MOS capacitor, 4 x nfet_01v8 0.65/2.0 (gate V_REF, source
*   and drain VGND): 41 fF (tt_025C, 1 MHz small signal, schematic level)
*   against MB0's 0.43 fF at V_REF.  It sets the ripple: 16 ssd_and2_1 cells
*   (48 clamp gates) evaluating every 10 ns dip V_REF to 1.728 / 1.725 /
*   1.725 V (tt_025C / ss_100C / ff_n40C; 75 mV at worst, under 5 % of VDD);
*   64 cells (192 gates) dip it to 1.652 V (148 mV) (char/sizing/cells.tcl
*   vrefcap, vreftran; schematic-level generator, 5 fF per output, 1.8 V).
*
* Limit: one generator serves at most 48 clamp gates (16 ssd_and2_1 cells),
* the load at which the switching dip of V_REF stays within 5 % of VDD
* (vreftran above).  The DC test below loads V_REF with those 48 clamp gates
* (nfet_01v8 0.65/0.15, drain VPWR: the largest gate leakage); the kit's
* models give these gates no measurable DC leakage (V_REF 1.800 V with 0 to
* 3000 gates, cells.tcl vref), so the DC level does not set the limit.
* DC V_REF on the extracted netlist, 1.8 V: 1.800 V at all five corners;
* bands rounded outwards 0.05 V:
* @vref
* @vref tt_025C_1v80 1.75 1.85 48
* @vref ss_100C_1v80 1.75 1.85 48
* @vref ff_n40C_1v80 1.75 1.85 48
* @vref ss_n40C_1v80 1.75 1.85 48
* @vref ff_100C_1v80 1.75 1.85 48
* The capacitor rule (>= 5 x MBn's source/drain capacitance) has no MBn to
* apply to at n = 0; the check reports it as not applicable:
* @capratio 5
* The limit as the load it was measured with, for the Liberty's
* max_capacitance (16 x ssd_and2_1's V_REF capacitance; max_fanout = 48):
* @vrefload ssd_and2_1 16
.subckt ssd_vref_n0 V_REF VGND VNB VPB VPWR
XMB0 V_REF VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMCA VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCB VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCC VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
XMCD VGND V_REF VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.0
.ends
