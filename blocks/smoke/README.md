# blocks/smoke -- every newswing cell placed and routed beside sky130_fd_sc_hd

`blocks/smoke/run.sh` builds a small block holding one instance of every cell
of the library (every `cells/*.tcl` except `cells/build.tcl`), each input
driven by a `sky130_fd_sc_hd__buf_1` from its own block port, CLK through one
`sky130_fd_sc_hd__clkbuf_1`, every output loaded by a `sky130_fd_sc_hd__buf_1`
driving a block port, and V_REF (and VPWRA, once a cell has it) wired to a
block pin.  It writes everything into `build/smoke/` (nothing is committed)
and prints one PASS/FAIL line per step; it exits non-zero if any step fails.

    blocks/smoke/run.sh                 # all steps
    blocks/smoke/run.sh pnr gds drc     # chosen steps (they read build/smoke/)

| step    | what                                                                  | pass |
|---------|-----------------------------------------------------------------------|------|
| views   | `make views lefs` + `build/sch/<cell>.spice`                          | every cell builds |
| netlist | `tclsh blocks/smoke/netlist.tcl` -> `smoke.v` (pins from the LEFs, cross-checked with `verilog/<cell>.v`) | |
| pnr     | `openroad -exit -no_init -threads 2 blocks/smoke/flow.tcl`: floorplan `-site unithd -additional_sites nw_dbl`, hd taps, PDN with the double rows hidden, place, route | 0 DRT violations, check_placement, check_power_grid |
| gds     | `$FLOW_HOME/util/def2stream.py` under `klayout -zz` with `build/gds/<cell>.gds` and the kit's hd GDS | every cell found, no dummy macro |
| drc     | kit deck `sky130A_mr.drc` (feol, beol, offgrid) on `smoke.gds`         | 0 items in `smoke.lyrdb` |
| lvs     | Magic `extract all` / `ext2spice lvs` of `smoke.gds`; netgen against `smoke.routed.v` + `build/sch/*.spice` + hd SPICE | "Circuits match uniquely", no property, pin or subcell errors |
| rails   | `tclsh blocks/smoke/railcheck.tcl` on `smoke.def`; then on a copy with one newswing instance moved one hd row up | first passes, copy is caught |

The rail check reads the DEF and LEFs: every SITE nw_dbl instance must sit on
an nw_dbl row and the site grid, over two unithd rows, and its full-width
VGND/VPWR met1 rails (placed with its orientation) must read VGND-VPWR-VGND
and land on hd rails of the same net, of the same width, each covered by a
FOLLOWPIN of that net and touched by none of another net; every FOLLOWPIN
must lie on an hd rail of its own net.  `SMOKE_KEEP_DBL_ROWS=1` makes the
flow keep the double rows during pdngen (the known trap: VPWR followpins on
every second VGND rail, 0 router violations, check_power_grid clean); the
rail check catches that DEF too.

Environment: `FLOW_HOME` (default /opt/orfs/flow), `PDK_ROOT` (default
/opt/pdk), `SMOKE_THREADS` (default 2), `SMOKE_UTIL` (core utilization %,
default 25).  Logs: `build/smoke/<step>.log`.
