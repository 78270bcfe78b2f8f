# blocks/braun -- the 4x4 Braun array multiplier (use case 2)

One description of the array, five routed versions: `dom` (plain domino),
`rjb` (Rjoub), `ssd` (reduced swing), `ssdv` (reduced swing, PMOS bodies on
VPWR) and `hd` (static sky130_fd_sc_hd reference), each through the block
flow (`blocks/flow/`), extracted, timed and simulated. `reports/braun.md`
holds the figures.

    make B=build-x braun              # make test's Braun part alone (all versions)
    make B=build-x reports/braun.md   # + the long benches (make runs it)
    BRAUN_STYLE=ssd blocks/flow/block.sh blocks/braun/block.cfg   # one block by hand
    blocks/braun/run.sh ssd bench ext tt_025C_1v80 200 sweep      # one bench by hand

| file | what |
|---|---|
| `array.tcl` | the array: 16 partial-product ANDs, 3 carry-save rows of 3 adders, a 3-adder ripple row (4 adders with a constant 0 input); `braun::eval` checks it against a x b |
| `style.tcl` | the cells of each version; pins, directions and V_REF gates read from `verilog/`, `$NW_BUILD/sch/` and the kit SPICE (`blocks/flow/netlib.tcl`) |
| `gen.tcl` | writes the structural Verilog (the LVS reference), a SPICE subcircuit for schematic-level runs, the clock plan and the V_REF groups |
| `logic.tcl` | Icarus Verilog on the generated netlist with the cells' models: all 256 products |
| `block.cfg` | the block flow's config (`BRAUN_STYLE`), 60 % utilization |
| `run.sh` | the steps the block flow does not have: Magic drc(full) of the merged GDS, extraction with parasitics, benches, OpenSTA, the damaged copy, the highest frequency |
| `pex.tcl`, `drc_magic.tcl` | Magic: hierarchical extraction with every parasitic capacitance (as the cells' sign-off); drc(full) |
| `spef.tcl`, `sta.tcl` | OpenRCX parasitics; OpenSTA: CON setups, product by the CLK fall, maximum clock |
| `bench.tcl`, `fmax.tcl` | the ngspice bench (supplies per role), the frequency search |
| `damage.tcl` | a[1] and a[2] swapped inside an extracted netlist |
| `report.tcl`, `braun.mk` | reports/braun.md; the make rules |

## The clock plan

The sum half takes the carry half's precharge node CON as the complement of
the carry. CON is not monotone in the evaluate phase (it falls when the carry
is 1), so a sum half must evaluate on a clock that rises after CON has
settled; and a stage must precharge after the stages feeding it, or a sum half
could see CON rise back while its A, B or CI are still high. `gen.tcl` gives
each domino stage the earliest tap of one ssd_clkdly_1 chain (tap 0 = CLK)
that is later than every domino stage feeding it and, for a sum half, later
than its CON fall plus the Liberty's non_seq setup of CON, the requirement
enlarged by 10 % + 0.1 ns, at tt and ss (the committed Liberty; wires
estimated at 3 fF per sink, the median of OpenRCX on the routed blocks).
Rising data may arrive after a stage's clock (the combinational arcs time
it). The number of delayed clocks follows: more for the slower styles.

How the margin was chosen, on the extracted ssd block: with 5 % and wires of
1 fF + 0.5 fF per sink the plan had 21 delayed clocks and the extracted block
gave p5 and p6 wrong at a = 9 (the one product of the sweep whose carry
ripples through the whole last row: CON of the ripple row fell 1.2-1.7 ns
later than the Liberty's data arcs predicted, the reduced-swing CO rising
slowly through its clamp); with wires at 3 fF per sink and 5 %, OpenSTA on the
routed parasitics still found a CON setup violated at tt (-0.11 ns); with
10 % OpenSTA passes at tt and ss and every extracted sweep is right. `make
test` keeps both checks (`braun_<s>_sta`, `braun_<s>_quick` with a = 9).

## V_REF

Cells with a V_REF pin (rjb_, ssd_, ssdv_, ssd_rcv_1) are grouped in array
order onto ssd_vref_n0 generators of the block, at most the stated 48 clamp
gates each (the devices whose gate is V_REF in each cell's schematic); the
block flow's `vref` step checks it.

## Known limits

- The hd reference block needs the block flow to accept a block without a
  newswing instance (`blocks/flow/pnr.tcl` stops on it; `vrefload.tcl` stops
  on a block without V_REF, so dom and hd skip the `vref` step).
- The kit has no sky130_fd_sc_hd Liberty at ss_100C_1v80: the hd block's
  OpenSTA figure at ss uses ss_100C_1v60.
- The tie cell is sky130_fd_sc_hd__conb_1; the benches replace its two poly
  resistors (a model outside the MOSFET subset) by 10-ohm resistors.
