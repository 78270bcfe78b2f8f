# blocks/pg -- the power-gated block (use case 3)

The reduced-swing Braun multiplier of use case 2 in a gated domain: its 8
product bits registered in `rdfrtp_1` retention flip-flops, the domain fed by
header cells in the rows and emptied by bleeders, controlled from always-on
buffers, its outputs isolated. `reports/power_gating.md` holds the figures.

    make B=build-x pg                     # make test's part alone (8 x hdr_hvt_8)
    make B=build-x reports/power_gating.md    # + both header choices, three retention cycles
    blocks/pg/run.sh flow                 # the block flow by hand (PG_HEADER, PG_NHEADERS)
    blocks/pg/run.sh bench tt_025C_1v80 quick

| file | what |
|---|---|
| `gen.tcl` | the netlist: `blocks/braun/gen.tcl ssd` (the one description of the array) wrapped with the registers, headers, bleeders, aobufs and isolation cells |
| `block.cfg` | the block flow's config; `PG_HEADER` (hdr_hvt_8, hdr_hvt_4) and `PG_NHEADERS` (8) choose the headers |
| `run.sh` | steps beyond the block flow: Magic drc(full), extraction with parasitics, the bench |
| `bench.tcl` | the ngspice sleep-cycle bench on the extracted block (make test's runs with ngspice's default charge tolerance, the report's with the cells' 1e-16 C: see its comments) |
| `hdleak.tcl` | the static hd Braun's idle current (for the report's comparison) |
| `report.tcl`, `pg.mk` | reports/power_gating.md; the make rules |

## Supplies

| net | what | how it is built |
|---|---|---|
| `VPWRA` | the always-on supply, the block's only supply pin | a signal net routed by OpenROAD to the met2 VPWRA pin of every header, aobuf, retention and isolation cell (`nw::supply_signal_nets` makes the cells' VPWRA terms SIGNAL in OpenROAD's database; the LEF keeps USE POWER) |
| `VPWR` | the rows' rails and met4 straps: the switched (virtual) supply | pdngen, as in every block; fed only by the headers (VPWRA -> VPWR), pulled to VGND by the bleeders while SLEEP is high; its strap pins are for observation, not for a supply |
| `VGND` | ground | pdngen |

## Controls and the sequence

SLEEP, SAVE, RESTORE (active high) enter through `aobuf_4` / `aobuf_1` on VPWRA.
SLEEP high: headers off, bleeders on, outputs clamped to 0 (`isoa_1`). The
registers take the product at the fall of CLK (an hd `clkinv_2` makes their
clock). `rdfrtp_1` wants its clock low from before SAVE rises until after
RESTORE falls, so CLK is held **high** through a sleep cycle:

1. the product is taken at a CLK fall; CLK rises again and stays high;
2. SAVE pulse (>= 1 ns; the bench uses 5 ns);
3. SLEEP high for as long as wanted (the rail is below 0.1 V within tens of ns);
   CLK may stay high (the gated inputs only reach gates);
4. SLEEP low; wait for the rail (the report gives the time to 0.95 VDD);
5. clock on: the first cycle precharges the woken logic (the registers take a
   don't-care value: the unprecharged array gives 225 whatever the operands),
   the next ones compute; stop with CLK high again;
6. RESTORE pulse (>= 1 ns): q is the saved product again;
7. the next CLK fall takes the new product; clocking continues.

The bench runs exactly this with one computing cycle in step 5 whose product
differs from the saved one, so that q after RESTORE can only come from the
balloon latch.

## Why bleeders

With the headers off alone, the switched rail of the extracted block falls only
to where the hvt headers' off-leakage balances the domain's own: 1.09 V after
400 us at tt 25 C (the DC balance is near 0.15 V). The gated state then
survives or not depending on the time asleep, which neither proves retention
nor bounds the sleep current. Two `bleed_1` (one nfet_01v8 each, gate on the
SLEEP net) pull the rail to VGND; the sleep current is then the headers'
off-leakage.
