# blocks/ -- newswing cells in placed and routed blocks

| folder | what |
|---|---|
| `flow/` | the block flow: netlist helpers, OpenROAD place and route, merged GDS, the kit's KLayout deck, Magic + netgen LVS, the rail check, the V_REF checks, the resizer/CTS survival test; `nw_openroad.tcl` holds the OpenROAD procs every flow (ours, ORFS hooks) uses |
| `dense/` | the dense block of `make test` |
| `orfs/` | the recipe for OpenROAD-flow-scripts and its demo design |
| `braun/`, `pg/` | the Braun multiplier and the power-gated block (their own READMEs) |
| `blocks.mk` | the make rules (included by the Makefile) |

    make blocks          # the dense block, its second strap offset, the ORFS recipe,
                         # the V_REF and resizer checks and every damaged copy
    make orfs            # the same ORFS run, and reports/orfs.md
    blocks/flow/block.sh blocks/dense/block.cfg [STEP...]   # by hand

Everything is written under `$NW_BUILD/blocks/<name>` (`B=` of the Makefile;
`$NW_BUILD/orfs` for ORFS); nothing is committed.

## The block flow (`flow/block.sh`)

A block is a folder with a `block.cfg` (shell) that sets `NWB_NAME`,
`NWB_TOP`, defaults for the parameters and a function `nwb_netlist OUT.v`.
`block.sh CFG [STEP...]` runs the steps in order, one PASS/FAIL line each
with wall and CPU seconds (also appended to `$NWB_OUT/steps.txt`); exit 1
when a check fails, 2 when a step could not run (missing tool or input).

| step | what | pass |
|---|---|---|
| `views` | `make views` and the schematics in `$NW_BUILD` (by hand only: make has them) | every cell builds |
| `netlist` | `nwb_netlist` -> `$top.v` | |
| `vref` | `vrefload.tcl`: every V_REF input on a net driven by one generator; the net reaches V_REF pins only; its clamp gates (the devices whose gate is V_REF in each load's schematic) within the generator's stated load ("serves at most N clamp gates" in its schematic) | 0 errors |
| `pnr` | OpenROAD `pnr.tcl`: floorplan `-site unithd -additional_sites nw_dbl`, hd taps and the PDN with the double rows hidden, V_REF/VPWRA signal nets, supplies then `dont_touch`, place (no padding), route met1-met5 | 0 DRT violations, clean `check_placement`, `check_power_grid` |
| `gds` | `$FLOW_HOME/util/def2stream.py` under `klayout -zz`, hd GDS + `$NW_BUILD/gds` | every cell found, no dummy |
| `drc` | the kit's `sky130A_mr.drc` (feol, beol, offgrid) on the merged GDS | 0 items |
| `lvs` | Magic `extract.tcl` of the merged GDS, netgen `lvs.tcl` against `$top.routed.v` + `$NW_BUILD/sch` + the hd SPICE | "Circuits match uniquely", no property, pin or net errors |
| `rails` | `railcheck.tcl` on `$top.def` | 0 errors |
| `survive` | `survive.tcl`: every newswing instance of `$top.v` in `$top.routed.v`, same master, same V_REF net | 0 differences |

Parameters (environment, defaults from the cfg): `NWB_OUT` (output folder),
`NWB_SEED` (netlist seed), `NWB_UTIL` (core utilization %, 70),
`NWB_DENSITY` (placement density, default the utilization: cells spread evenly; at util + 0.08 one seed took 8 min in stubborn-tile routing), `NWB_PAD` (placement padding
in sites, 0), `NWB_ASPECT`, `NWB_PDN_PITCH` / `NWB_PDN_OFFSET` (met4 straps,
13.8 / 6.9 um), `NWB_THREADS` (2), `NWB_VREF_PORTS=1` (V_REF may come from a
block input), `NWB_NETMAP` (supply net names for the rail check, e.g.
`VDD=VPWR,VSS=VGND`), `NWB_VERILOG` (the netlist LVS compares with); damage
hooks `NWB_KEEP_DBL_ROWS=1`, `NWB_STOP_AFTER=place`.

Extraction for LVS takes seconds, not minutes: `extract.tcl` switches off
what LVS does not need (`extract no all`: capacitance, coupling,
resistance, lengths). With parasitics on, the dense block's extraction took
170 s on this machine (4-8 min on a loaded one); without, 2-4 s; netgen 1 s.

The rail check reads the DEF and the LEFs: every double-height instance
sits on an `nw_dbl` row and its site grid over two `unithd` rows, its
full-width rails read VGND-VPWR-VGND and land on hd rails of the same net,
each covered over the whole cell by a FOLLOWPIN of that net and touched by
none of another net; every FOLLOWPIN lies on an hd rail of its own net.

Other tools in `flow/`: `magic_steps.sh` (Magic drc(full) after the KLayout deck, and the extraction with parasitics, for the blocks' own run.sh), `netlib.tcl` (Verilog/LEF/schematic parsing, clamp
gates, generator limit, a fixed LCG), `vref_read.sh` (Yosys with the
Liberty, Yosys with `verilog/*.v`, OpenSTA and OpenROAD each see every V_REF
connection), `keep.tcl`/`keep.sh` (below), `libpatch.tcl` (a test copy of
a Liberty with V_REF as a pin and chosen attributes; never writes `lib/`).

## The dense block (`dense/`)

`dense/netlist.tcl` (seed 8): about 100 newswing logic instances (every
logic cell at least 3 times), at least 6 of each V_REF generator, and about
150 sky130_fd_sc_hd buf_1/inv_1/nand2_1/dfxtp_1/clkbuf_1, about 250
instances (twice that took 6 min of detailed routing on a 2-core machine,
too much for CI's hour); the power-gating cells (`* @pg` in their schematic) belong to
`blocks/pg`. It is wired as a domino block: flops and block inputs feed
first-stage domino cells on the clock-tree leaves, `ssd_clkdly_1` clocks the
second stage, reduced-swing outputs feed only domino inputs of their own
family (ssd/ssdv or rjb) or receivers,
full-swing nets feed hd logic and flops, `fa_sum`'s CON comes from an
`fa_carry`. One cluster per generator; an instance takes 7 in 8 of its
sources from its own cluster (a netlist wired at random took 9 min to route
at 70 %; clustered, 2 min). Placed at 70 % with no padding, so newswing
cells abut hd logic cells on both sides.

`block_dense_pdn2` runs the same block with the straps at offset 3.45 um, so
the PDN via stacks land on other cells.

## Resizer, CTS and the newswing cells

`flow/keep.tcl` places a netlist and runs what ORFS runs (remove_buffers,
repair_design, repair_timing -setup with every move, CTS, repair_timing
-setup -hold, 2 ns clock) and reports, per step, newswing instances removed
or swapped and V_REF nets changed. Measured on the dense netlist (196
newswing instances; OpenROAD 26Q2):

| protection | result |
|---|---|
| none (Liberty V_REF pin, set_dont_use on the cells) | remove_buffers deletes every `ssd_clkdly_1` (CLKD = CLK, a buffer); the receivers survive only because V_REF, now an input pin, makes them 2-input cells; repair_timing's pin swap crashes (SIGSEGV in `SwapPinsMove`) on the `*_fa_carry_1` CON function, which names its own output CO |
| Liberty `dont_touch : true` | not read by OpenROAD: the same as none |
| Liberty `is_level_shifter : true` on `ssd_clkdly_1` | remove_buffers keeps it (OpenSTA's `isBuffer` excludes level shifters) |
| Liberty without `function` on the outputs | nothing removed, swapped or crashed, with only the V_REF and reduced-swing nets dont_touch |
| nets dont_touch only (V_REF and reduced-swing), functions kept | pin swap on a domino cell stops the run: ODB-0372 (disconnect from a dont_touch net) |
| instances dont_touch, nets free | repair_design stops the run: RSZ-3006 (buffer before a dont_touch load pin) |
| instances + all their non-clock nets dont_touch | repair_timing's pin swap on an hd cell stops it: ODB-0372; with `-skip_pin_swap` it passes, then CTS stops: ODB-0370 (disconnect CLK of a dont_touch instance) |
| the flow's: `nw::dont_touch` (instances + non-clock nets), `-skip_pin_swap`, `nw::wrap_cts` | every instance and V_REF net survives every step |

The Liberty the lib helper regenerates (V_REF an ordinary pin, every cell
`dont_use`, the CON function without CO, and ssd_clkdly_1's and the
receivers' functions given as `nw_function`, which OpenSTA does not read as
a function) already keeps every instance of the small keep netlist without
any dont_touch; `dmg_block_keep_bare` therefore runs on a copy made
ordinary again (`libpatch.tcl bare`: attributes stripped, `nw_function`
back to `function`), where remove_buffers deletes ssd_clkdly_1.

So, in the flow: connect the supplies first (`global_connect` skips dont_touch
instances, ODB-0383), then `nw::dont_touch`; skip pin swapping
(`SKIP_PIN_SWAP=1` in ORFS); wrap CTS with `nw::wrap_cts` (the clocked
newswing cells lose their instance dont_touch only while
`clock_tree_synthesis` runs, their other nets stay dont_touch). CTS treats
a domino CLK pin (`clock : true`) as a sink like a flop's clock; it takes
`ssd_clkdly_1`'s CLK as a macro-like sink ("Clock net ... for macros",
CTS-0011) and builds a tree of its own from each CLKD net to the
second-stage CLK pins, whose buffers add their delay to ssd_clkdly_1's.
By default it also delays the rest of the tree to match that "macro"
insertion delay, which eats the delayed clock's margin: in the ORFS demo the
sum halves' CON setup fell to -0.15 ns; with `-no_insertion_delay` (ORFS
`CTS_ARGS`) it is +0.10 ns. Time the second stage with propagated clocks
after CTS. `make
test` runs `block_keep` (a small dense netlist, every logic cell twice,
with this protection and the committed Liberty) and its damaged copy
`dmg_block_keep_bare`.

## newswing in ORFS (`orfs/`)

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/blocks/orfs/config.mk WORK_HOME=$PWD/build/orfs
    blocks/orfs/run.sh          # the same from scratch, then our checks on 6_final

`config.mk`: the library (`ADDITIONAL_LEFS` = `lef/newswing.tlef` first,
then the cells; `ADDITIONAL_LIBS`; `ADDITIONAL_GDS` from `build/gds`),
`ADDITIONAL_SITES = nw_dbl`, every cell in `DONT_USE_CELLS`,
`SKIP_PIN_SWAP = 1`, `CTS_ARGS` with `-no_insertion_delay`, and the hooks:

| hook | file | why |
|---|---|---|
| `PRE_FLOORPLAN_TCL` | `pre_floorplan.tcl` | supplies connected, then `nw::dont_touch`, before the floorplan step's buffer removal / repair_timing |
| `TAPCELL_TCL` | `tapcell.tcl` | hd taps in the hd rows only (double rows hidden) |
| `PDN_TCL`, `POST_PDN_TCL` | `pdn.tcl`, `post_pdn.tcl` | the sky130hd grid with the double rows hidden while pdngen runs, restored after (the rail trap) |
| `PRE_CTS_TCL` | `pre_cts.tcl` | `nw::wrap_cts`: CTS may connect the domino CLK pins |

`run.sh` then checks `6_final` with our tools (ORFS's `make lvs` fails as
installed): V_REF load, the kit's KLayout deck, Magic + netgen LVS, the rail
check (`NWB_NETMAP=VDD=VPWR,VSS=VGND`), and every newswing instance of the
synthesized netlist still in 6_final. `run.sh damage_rows` runs the recipe
with the platform's own `pdn.tcl` (rows not hidden) through placement (run
on to the end it finishes with 0 router violations): the rail check finds
VDD followpins on VSS rails.
While `lib/` still declares V_REF a pg_pin (Yosys then rejects `.V_REF()`),
`run.sh` uses a copy with V_REF an ordinary pin (`flow/libpatch.tcl`) and
says so. `reports/orfs.md` has the figures of the last run.

## Damaged copies (`tests/block_damage.sh`, `tests/cases/block_*`)

| case | damage | caught by |
|---|---|---|
| `rails_moved` | one ssd_and2_1 moved one hd row up in the DEF | rail check |
| `rails_dblrows` | placement with the double rows left in during tapcell/pdngen | rail check (VPWR followpins on VGND rails) |
| `lvs_vref_swap` | two V_REF nets swapped in the routed netlist | LVS |
| `vref_overload` | every other generator's loads moved onto the first | V_REF load check (over 48 clamp gates) |
| `drc_sliver` | a met1 sliver by a rail in the merged GDS | kit KLayout deck (m1.1, m1.2) |
| `survive_swap` | an ssd_clkdly_1 gone, an ssd_and2_1 made rjb_and2_1 | survival check |
| `vtools_pgpin` | the Liberty with V_REF a pg_pin | V_REF tool check (OpenSTA links 0 V_REF pins, Yosys rejects the port) |
| `keep_bare` | resizer and CTS without dont_touch, Liberty made ordinary (`libpatch.tcl bare`) | keep.tcl (ssd_clkdly_1 removed) |
| `dmg_orfs_rows` | ORFS with the platform's pdn.tcl, through placement | rail check on 3_place |

## OpenROAD traps (measured here)

- Double-height cells need `SITE nw_dbl` (SYMMETRY X Y) in their LEF;
  `initialize_floorplan -additional_sites nw_dbl` makes double rows where the
  rails read VGND-VPWR-VGND. A double-height cell with a single-height SITE
  is placed one hd row off and `check_placement` says nothing.
- pdngen's followpins follow the double rows too: VPWR on every second VGND
  rail, 0 router violations, `check_power_grid` clean. Hide the rows.
- pdngen does not connect met2 supply pins (VPWRA); route VPWRA as a net.
- A met1-met4 via stack under each strap puts a ~1.54 x 0.37 um met2 pad on
  the rail: any cell met2 within 0.38 um of a rail is shorted to it where a
  strap lands; only LVS sees it (hence the second strap offset).
- `global_connect` skips dont_touch instances (ODB-0383); the resizer and CTS
  errors above (RSZ-3006, ODB-0370, ODB-0372).
- A netlist wired at random does not route at 70 % in reasonable time; give
  it locality.
