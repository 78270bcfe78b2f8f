* ssd_clkdly_1 -- delayed evaluation clock for the next domino stage.
* Written by hand from the circuit, not from the layout.
*
*   D1..D4: CLK through four inverters (MN1/MP1 .. MN4/MP4); D4 = CLK late.
*   NB = NAND(CLK, D4) (MNNA/MNNB series, MPNAA/MPNAB || MPNB), CLKD = NOT NB
*   (MNO/MPO): CLKD = CLK AND D4.  CLK rise: CLKD rises once D4 has risen
*   (chain + NAND + inverter).  CLK fall: MPNA pulls NB up at once, CLKD falls
*   after two gate delays, whatever the chain does.  Full swing, full well plan.
*
* Sizes (schematic-level runs, 1.8 V, 10 fF on CLKD, 62.5 ps CLK edges,
* 10 ns cycle, CLK 0.9 V -> CLKD 0.9 V; tt_025C_1v80 / ss_100C_1v80):
*   MN1..MN4, MP1..MP4  nfet/pfet_01v8 0.42/0.25: the delay element; minimum
*              width, L 0.25: rise delay 301 / 347 ps (L 0.15: 206 / 248 ps).
*   MNNA, MNNB nfet_01v8 0.65/0.15 in series: NB falls (CLKD rises) promptly
*              after D4; 0.42 each: rise 307 / 362 ps.
*   MPNAA/AB   pfet_01v8 2 x 0.42/0.15 (MPNA 0.84 as two fingers, so that they
*              share one 0.42 diffusion strip): the falling edge; fall 98 / 118 ps
*              (one 0.42 finger: 134 / 161 ps).
*   MPNB       pfet_01v8 0.42/0.15: only restores NB when D4 falls, NB is
*              already high then; smallest.
*   MNO / MPO  nfet 0.65 / pfet_01v8 1.0: CLKD rise 10-90 % 132 / 146 ps
*              (MPO 0.65: 196 / 223 ps and rise delay +26 / +32 ps).
* Long enough: char/sizing/cells.tcl skew (sum half on an ideal delayed
* clock, every 3-input vector pair, tt/ss_100C/ff_n40C/ff_100C, input high
* 1.8 and 1.05 V) needs the sum clock to rise at most 25 ps (ssd), 0 (ssdv, dom),
* 125 ps (rjb, ss_100C, 1.05 V) after CLK; the carry's CON falls (to 0.55 V
* ssd / 0.9 V rjb, dom) within 289 ps (ssd) / 364 ps (rjb) of CLK.  The cells.tcl
* chain bench with this cell's extracted netlist clocking the sum half (+7.5 fF
* on CLKD) passes for ssd, ssdv, rjb and dom at tt, ss_100C, ff_n40C and
* ff_100C (ss_n40C fails with an ideal clock too: not the delay).
* Delays measured on the extracted netlist (build/ext/ssd_clkdly_1.pex.spice),
* CLK 62.5 ps edges, 10 ns cycle, CLK 0.9 V -> CLKD 0.9 V, load stated (10 fF =
* the CLK pins of four ssd_fa_sum_1, 2.5 fF each extracted).  Format:
*   @delay <from> <to> <corner> <load> rise <t> fall <t>
*   @spread <from> <to> <load> rise <min> <max> fall <min> <max> <corners>
* @delay CLK CLKD tt_025C_1v80 10f rise 469p fall 124p
* @delay CLK CLKD ss_100C_1v80 10f rise 546p fall 150p
* @delay CLK CLKD tt_025C_1v80 5f rise 440p fall 105p
* @delay CLK CLKD ss_100C_1v80 5f rise 515p fall 126p
* @spread CLK CLKD 10f rise 393p 557p fall 101p 151p tt_025C_1v80 ss_100C_1v80 ff_n40C_1v80 ss_n40C_1v80 ff_100C_1v80
* (rise max/min 1.42 over the five corners; ss_100C / tt 1.16.)  CLKD 10-90 %
* rise 145 / 162 ps, fall 80 / 106 ps; 105 / 107 fJ per cycle from VPWR
* (tt / ss_100C, 10 fF).
* CLKD is full swing.
.subckt ssd_clkdly_1 CLK CLKD VGND VNB VPB VPWR
XMN1 D1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP1 D1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMN2 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP2 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMN3 D3 D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP3 D3 D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMN4 D4 D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP4 D4 D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMNNA NB D4 NN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNNB NN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPNAA NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPNAB NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPNB NB D4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNO CLKD NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO CLKD NB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
