# Cells

One Magic Tcl script per cell (`cells/<cell>.tcl`, driven by `cells/build.tcl`),
one hand-written schematic (`schematics/<cell>.spice`; the `ssdv_` ones are
derived from the `ssd_` ones by `scripts/ssdv_schematic.tcl` unless a cell has
its own), one Verilog model (`verilog/<cell>.v`).  The schematic is the only
source of devices and sizes and stays the LVS reference: layouts read it, it is
never derived from a layout.

## Adding a domino cell

A domino gate of the four families is its pull-down network.  The cell script
is two lines:

    source $env(NW_ROOT)/tech/domino.tcl
    nw::domino ssd_ao21_1 ssd (A1&A2)|B1

- family: `dom` (plain domino), `rjb` (Rjoub output clamp), `ssd` (small-swing,
  PMOS bodies tied to their sources: n-well islands), `ssdv` (the same, bodies
  on VPWR);
- the expression: the pull-down between the precharge node and the clocked
  foot, `&` in series, `|` in parallel, parentheses; in `A&B` A is next to the
  precharge node.

Then write `schematics/<cell>.spice` by hand (copy the family's and2 and change
the pull-down; keep its header: what each size is and why, `@swing` and `@vih`
lines; the `ssdv_` twin needs no schematic of its own) and `verilog/<cell>.v`,
and run

    make B=build-x cell drc tmplchk lvs lefchk CELL=<cell>
    make B=build-x sim CELL=<cell>          # tt_025C_1v80 and ss_100C_1v80
    make B=build-x abut                     # the array, both DRC decks
    make B=build-x lefs                     # committed lef/<cell>.lef

An `l` after the function (`ssd_and2l_1`) marks nfet_01v8_lvt data devices: the
schematic says so, the generator draws them (see below).  Drive strength is
the number of fingers in the schematic (`MPIA`, `MPIB`, ...).

## What the generator draws

`tech/domino.tcl` finds the devices by their role (the names the schematics
use: `MPC` precharge, `MPK` keeper, the foot = the nFET with gate CLK to VGND,
`MPI*`/`MNI*` or `MPO`/`MNO` the output stage, `MNL1*`/`MNL2*` the clamps),
matches the expression against the schematic's pull-down devices (it stops
with a message if they differ), lays the pull-down out as one diffusion strip
(an Euler-style walk: series nodes uncontacted, repeated nodes joined on an li1
lane or a met1 lane) and draws the rest of the family's floorplan around it:

| family | pull-down | rest |
|---|---|---|
| `ssd` | upper row, gates on the hd tracks | lower row: MNL2 and the V_REF pin, island XC (tap bar below XC-MPC-PRE-MPK-XC), island YC (out-MPI-YC + tap, or two fingers around a middle tap), MNI; upper row: the MNL1 fingers over the YC tap |
| `dom` | upper row, gates on the hd tracks | lower row: VPWR-MPC-PRE-MPK-VPWR, output inverter |
| `ssdv` | lower row, compact, foot linked to MPC | lower row: XC-MPK-PRE-MPC-XC; upper row: output stage, clamps, V_REF bar |
| `rjb` | lower row, compact, mirrored | lower row: VPWR-MPC-PRE; upper row: long keeper, MPI/MNI, MNL1 |

The cell is as wide as its content needs, in whole sites.  The full-adder
halves, the clock delay, the reduced-swing inverters, the receivers and the
V_REF generators are drawn by their own scripts through the same template
procs (shared pieces in `cells/parts/`).

## What every cell guarantees (checked)

The rules live in `tech/template.tcl` (with their reasons) and are checked when
a cell is built (`nw::cell_end`: the build stops) and on its GDS by
`checks/tmplchk.tcl` (`make tmplchk CELL=x`, in `make test`):

- **Abutment with any hd cell**: poly contacts keep their NPC 0.27 um from the
  left and right edges (npc.2: hd logic cells draw NPC up to their edge), so
  a poly contact's centre is at least 0.455 um from a side; nsdm/psdm meet the
  side edges exactly as the hd bands do; hvtp keeps 0.38 um from a side where
  hd brings its hvtp band, lvtn and hvtp keep 0.19 um from every edge (so two
  of our cells, flipped or not, keep lvtn.2/hvtp.2).  An lvt pull-down strip
  sits 0.37 um inside the top edge (lvtn 0.18 around the gate + 0.19), with one
  extra track between a standard and an lvt gate (lvtn.3b).
- **Rail bands**: no met2, via1, met3 or via2 within 0.38 um of a rail's centre
  line (y 0, 2.72, 5.44): pdngen's met1-met4 via stack puts a met2 pad on a
  rail under every strap.  Nets cross the VPWR rail on li1 (or poly), in the
  "rail lane" under the rail that supply straps (mcon + met1) leave free.
- **Pin access**: every signal pin is li1 holding an hd track crossing whose
  router mcon + met1 pad keeps met1 spacing from the cell's met1; V_REF is a
  met2 pin on a track of its own in y 0.68..1.87.
- The abutment array (`checks/abut.tcl`, `make abut`, in parts that run in
  parallel) places every cell against every cell, against sky130_fd_sc_hd
  inv_1, nand2_1, buf_1, dfxtp_1, clkbuf_1, conb_1 and the tap on both sides
  in both rows, R0/MY/MX/R180, and under full rows of hd logic; Magic
  drc(full) and the kit's KLayout deck must report 0.
- Damaged copies prove the template check: `tests/cases/npc_side.tcl` (a poly
  contact 0.30 um from a side) and `tests/cases/rail_met2.tcl` (met2 across
  the VPWR rail band) must fail it.
