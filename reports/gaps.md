# Figures not yet met

One row per stated figure the library does not reach yet: the figure, where it is
stated, what was measured, and at which corner. `.ci/run` prints this list after the
test summary; no release is tagged while it holds a row. Nothing in `make test` is
skipped or expected to fail: a figure listed here is one whose check is not in
`make test` (it runs in `make corners` or is not built yet).

## Library and use cases

| figure | where stated | measured | corner |
|---|---|---|---|
| reduced-swing cells work with V_REF from `ssd_vref_n1` (n = 1) with >= 100 mV margin at the receiver | mission (n sweep), issue 10 | every n = 1 chain fails (reports/n_sweep.md); `ssd_vref_n1` ships as a row cell for the sweep and the block tests only | every corner run |
| product restored correctly after a sleep cycle, in a block (use case 3) | mission, use case 3 | the block (`blocks/pg`) is not built; the cell `rdfrtp_1` restores 0 and 1 after VPWR collapses below 0.1 V (checks/simseq.tcl) | tt_025C_1v80, ss_100C_1v80 (cell only) |
| sleep leakage with the headers off, virtual-rail droop on wake (use case 3) | mission, use case 3 | not measured (no block) | -- |
| Liberty of the power-gating cells (`hdr_hvt_4/8`, `aobuf_1/4`, `rdfrtp_1`, `isoa_1`) | mission ("each cell ships with a Liberty file"), issue 12 | not characterized: the Liberty header lists them as left out | -- |
| every cell signs off at every corner the kit models, on the 10 ns clock | issue 10 | see the corners section below (reports/corners.md) | see below |

## Corners

<!-- corners: written by make corners (scripts/corners_report.tcl); do not edit -->
<!-- end of corners -->
