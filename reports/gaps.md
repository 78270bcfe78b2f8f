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
| `rdfrtp_1` saves into a balloon holding either value with the SAVE edges an aobuf delivers over a block's wiring | mission, use case 3 (retention flip-flop); issue 12 | the save is ratioed: with linear SAVE ramps on the extraction, 0.2 ns (0-100 %) passes at tt 25, ss 100, ff -40, sf 25, fs 25 C; 0.5 ns fails at ff -40 C, 1 ns at tt, sf and fs 25 C (the balloon overwrites the slave). Stated as a limit (SAVE edge <= 0.2 ns at the pin); the block drives SAVE from an aobuf_4 and checks the edge | tt_025C_1v80 and the corners listed |
| Liberty of the power-gating cells (`hdr_hvt_4/8`, `bleed_1`, `aobuf_1/4`, `rdfrtp_1`, `isoa_1`) | mission ("each cell ships with a Liberty file"), issue 12 | not characterized: the Liberty files hold the logic cells only, and the datasheets (drawn from the Liberty) are not written; their figures are in the sign-off runs (checks/simseq.tcl) and reports/power_gating.md | -- |
| every cell signs off at every corner the kit models, on the 10 ns clock | issue 10 | see the corners section below (reports/corners.md) | see below |

## Corners

<!-- corners: written by make corners (scripts/corners_report.tcl); do not edit -->
### Cells and chains at the kit's corners (reports/corners.md)

Stated in checks/sim.tcl and checks/chain.tcl (the levels: checks/levels.tcl; the clock:
sim::period, 10 ns unless listed), measured on the extracted netlists,
V_REF = VDD, 5 fF, 50 ps edges.  Corners run: tt_n40C_1v80, tt_025C_1v80, tt_125C_1v80, ss_n40C_1v80, ss_025C_1v80, ss_125C_1v80, ff_n40C_1v80, ff_025C_1v80, ff_125C_1v80, sf_n40C_1v80, sf_025C_1v80, sf_125C_1v80, fs_n40C_1v80, fs_025C_1v80, fs_125C_1v80, ss_100C_1v80, ss_125C_1v62.

| cell | figure | where stated | measured | corner |
|---|---|---|---|---|
| rjb_and2_1 | output high >= vin 1.150 V (rjb levels) | checks/sim.tcl | X 1.074 V (8 samples) | ss_n40C_1v80 |
| rjb_and2_1 | output high >= vin 1.125 V (rjb levels) | checks/sim.tcl | X 1.122 V (4 samples) | ss_025C_1v80 |
| rjb_and2_1 | output high >= vin 1.225 V (rjb levels) | checks/sim.tcl | X 1.049 V (8 samples) | fs_n40C_1v80 |
| rjb_and2_1 | output high >= vin 1.200 V (rjb levels) | checks/sim.tcl | X 1.102 V (8 samples) | fs_025C_1v80 |
| rjb_and2_1 | output high >= vin 1.050 V (rjb levels) | checks/sim.tcl | X 1.021 V (8 samples) | ss_125C_1v62 |
| rjb_fa_carry_1 | output high >= vin 1.150 V (rjb levels) | checks/sim.tcl | CO 1.071 V (64 samples) | ss_n40C_1v80 |
| rjb_fa_carry_1 | output high >= vin 1.125 V (rjb levels) | checks/sim.tcl | CO 1.118 V (64 samples) | ss_025C_1v80 |
| rjb_fa_carry_1 | output high >= vin 1.225 V (rjb levels) | checks/sim.tcl | CO 1.047 V (64 samples) | fs_n40C_1v80 |
| rjb_fa_carry_1 | output high >= vin 1.200 V (rjb levels) | checks/sim.tcl | CO 1.099 V (64 samples) | fs_025C_1v80 |
| rjb_fa_carry_1 | output high >= vin 1.050 V (rjb levels) | checks/sim.tcl | CO 1.014 V (64 samples) | ss_125C_1v62 |
| rjb_fa_sum_1 | output high >= vin 1.150 V (rjb levels) | checks/sim.tcl | S 1.071 V (256 samples) | ss_n40C_1v80 |
| rjb_fa_sum_1 | output high >= vin 1.125 V (rjb levels) | checks/sim.tcl | S 1.119 V (256 samples) | ss_025C_1v80 |
| rjb_fa_sum_1 | output high >= vin 1.225 V (rjb levels) | checks/sim.tcl | S 1.047 V (256 samples) | fs_n40C_1v80 |
| rjb_fa_sum_1 | output high >= vin 1.200 V (rjb levels) | checks/sim.tcl | S 1.099 V (256 samples) | fs_025C_1v80 |
| rjb_fa_sum_1 | output high >= vin 1.050 V (rjb levels) | checks/sim.tcl | S 1.015 V (256 samples) | ss_125C_1v62 |
| ssd_and2_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.003 V (6 samples) | ss_n40C_1v80 |
| ssd_and2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.224 V (13 samples) | ss_n40C_1v80 |
| ssd_and2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.048 V (8 samples) | fs_n40C_1v80 |
| ssd_and2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.111 V (8 samples) | fs_025C_1v80 |
| ssd_and2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.297 V (15 samples) | ss_n40C_1v80 |
| ssd_and2_2 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.065 V (8 samples) | fs_n40C_1v80 |
| ssd_and2l_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.014 V (6 samples) | ss_n40C_1v80 |
| ssd_and2l_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.216 V (12 samples) | ss_n40C_1v80 |
| ssd_and2l_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.050 V (8 samples) | fs_n40C_1v80 |
| ssd_and2l_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.113 V (8 samples) | fs_025C_1v80 |
| ssd_and3_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.984 V (14 samples) | ss_n40C_1v80 |
| ssd_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.226 V (28 samples) | ss_n40C_1v80 |
| ssd_and3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.045 V (16 samples) | fs_n40C_1v80 |
| ssd_and3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.108 V (16 samples) | fs_025C_1v80 |
| ssd_and4_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.952 V (30 samples) | ss_n40C_1v80 |
| ssd_and4_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.257 V (60 samples) | ss_n40C_1v80 |
| ssd_and4_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.492 V (2 samples) | sf_n40C_1v80 |
| ssd_and4_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.041 V (32 samples) | fs_n40C_1v80 |
| ssd_and4_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.198 V (1 samples) | fs_n40C_1v80 |
| ssd_and4_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.103 V (32 samples) | fs_025C_1v80 |
| ssd_ao21_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.008 V (27 samples) | ss_n40C_1v80 |
| ssd_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.290 V (117 samples) | ss_n40C_1v80 |
| ssd_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.401 V (4 samples) | sf_n40C_1v80 |
| ssd_ao21_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.048 V (80 samples) | fs_n40C_1v80 |
| ssd_ao21_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.111 V (80 samples) | fs_025C_1v80 |
| ssd_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.874 V (4 samples) | tt_125C_1v80 |
| ssd_fa_carry_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | CON 0.584 V (122 samples) | ss_n40C_1v80 |
| ssd_fa_carry_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | CO 1.232 V (69 samples) | ss_n40C_1v80 |
| ssd_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.957 V (7 samples) | ff_125C_1v80 |
| ssd_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.935 V (7 samples) | sf_125C_1v80 |
| ssd_fa_carry_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | CON 0.986 V (181 samples) | fs_n40C_1v80 |
| ssd_fa_carry_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | CON 1.079 V (168 samples) | fs_025C_1v80 |
| ssd_fa_sum_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | S 1.001 V (151 samples) | ss_n40C_1v80 |
| ssd_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 1.234 V (206 samples) | ss_n40C_1v80 |
| ssd_fa_sum_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | S 1.047 V (256 samples) | fs_n40C_1v80 |
| ssd_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 0.399 V (32 samples) | fs_n40C_1v80 |
| ssd_fa_sum_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | S 1.109 V (256 samples) | fs_025C_1v80 |
| ssd_inv_rs_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | Y 0.261 V (2 samples) | ss_n40C_1v80 |
| ssd_inv_rs_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | Y 1.045 V (2 samples) | fs_n40C_1v80 |
| ssd_inv_rs_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | Y 1.112 V (2 samples) | fs_025C_1v80 |
| ssd_or2_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.017 V (6 samples) | ss_n40C_1v80 |
| ssd_or2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.267 V (30 samples) | ss_n40C_1v80 |
| ssd_or2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.050 V (24 samples) | fs_n40C_1v80 |
| ssd_or2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.114 V (24 samples) | fs_025C_1v80 |
| ssd_or2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.324 V (31 samples) | ss_n40C_1v80 |
| ssd_or2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.433 V (2 samples) | sf_n40C_1v80 |
| ssd_or2_2 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.068 V (24 samples) | fs_n40C_1v80 |
| ssd_or2l_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.021 V (6 samples) | ss_n40C_1v80 |
| ssd_or2l_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.257 V (30 samples) | ss_n40C_1v80 |
| ssd_or2l_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.051 V (24 samples) | fs_n40C_1v80 |
| ssd_or2l_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.114 V (24 samples) | fs_025C_1v80 |
| ssd_or3_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 1.016 V (13 samples) | ss_n40C_1v80 |
| ssd_or3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.311 V (128 samples) | ss_n40C_1v80 |
| ssd_or3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.756 V (6 samples) | sf_n40C_1v80 |
| ssd_or3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.050 V (112 samples) | fs_n40C_1v80 |
| ssd_or3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.113 V (112 samples) | fs_025C_1v80 |
| ssd_rcv_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.800 V (2 samples) | ss_n40C_1v80 |
| ssd_rcv_1 | X fall within 0.60 of the precharge phase (3000 ps; schematic @fall) | checks/sim.tcl | none ps | ss_n40C_1v80 |
| ssd_rcv_1 | static current with A held at a library level <= leakage + 10n (schematic @istatic) | checks/sim.tcl | 76.01 nA, limit 67.64 nA | ff_125C_1v80 |
| ssd_rcv_1 | static current with A held at a library level <= leakage + 10n (schematic @istatic) | checks/sim.tcl | 29.45 nA, limit 13.64 nA | sf_125C_1v80 |
| ssd_rcv_4 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.800 V (2 samples) | ss_n40C_1v80 |
| ssd_rcv_4 | X fall within 0.60 of the precharge phase (3000 ps; schematic @fall) | checks/sim.tcl | none ps | ss_n40C_1v80 |
| ssd_rcv_4 | static current with A held at a library level <= leakage + 10n (schematic @istatic) | checks/sim.tcl | 265.24 nA, limit 238.92 nA | ff_125C_1v80 |
| ssd_rcv_4 | static current with A held at a library level <= leakage + 10n (schematic @istatic) | checks/sim.tcl | 61.07 nA, limit 22.37 nA | sf_125C_1v80 |
| ssdv_and2_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.512 V (7 samples) | ss_n40C_1v80 |
| ssdv_and2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.172 V (21 samples) | ss_n40C_1v80 |
| ssdv_and2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.441 V (1 samples) | ss_025C_1v80 |
| ssdv_and2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.998 V (3 samples) | sf_n40C_1v80 |
| ssdv_and2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.032 V (8 samples) | fs_n40C_1v80 |
| ssdv_and2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.109 V (8 samples) | fs_025C_1v80 |
| ssdv_and2_2 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.809 V (5 samples) | ss_n40C_1v80 |
| ssdv_and2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.199 V (27 samples) | ss_n40C_1v80 |
| ssdv_and2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.935 V (3 samples) | ss_025C_1v80 |
| ssdv_and2_2 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.326 V (10 samples) | sf_n40C_1v80 |
| ssdv_and2_2 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.063 V (8 samples) | fs_n40C_1v80 |
| ssdv_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.453 V (1 samples) | tt_n40C_1v80 |
| ssdv_and3_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.489 V (14 samples) | ss_n40C_1v80 |
| ssdv_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.174 V (55 samples) | ss_n40C_1v80 |
| ssdv_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.085 V (3 samples) | ss_025C_1v80 |
| ssdv_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.281 V (7 samples) | sf_n40C_1v80 |
| ssdv_and3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.028 V (16 samples) | fs_n40C_1v80 |
| ssdv_and3_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.182 V (1 samples) | fs_n40C_1v80 |
| ssdv_and3_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.107 V (16 samples) | fs_025C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.922 V (10 samples) | tt_n40C_1v80 |
| ssdv_ao21_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.523 V (9 samples) | ss_n40C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.250 V (153 samples) | ss_n40C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.205 V (28 samples) | ss_025C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.322 V (48 samples) | sf_n40C_1v80 |
| ssdv_ao21_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.032 V (80 samples) | fs_n40C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.356 V (4 samples) | fs_n40C_1v80 |
| ssdv_ao21_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.109 V (80 samples) | fs_025C_1v80 |
| ssdv_ao21_1 | output low <= vol 0.162 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.506 V (5 samples) | ss_125C_1v62 |
| ssdv_fa_carry_1 | output high >= vin 1.025 V (ssd levels) | checks/sim.tcl | CON 0.815 V (24 samples) | tt_n40C_1v80 |
| ssdv_fa_carry_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | CO 0.997 V (17 samples) | tt_n40C_1v80 |
| ssdv_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.866 V (4 samples) | tt_125C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | CON 0.105 V (184 samples) | ss_n40C_1v80 |
| ssdv_fa_carry_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | CO 1.232 V (154 samples) | ss_n40C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 1.000 V (ssd levels) | checks/sim.tcl | CON 0.859 V (18 samples) | ss_025C_1v80 |
| ssdv_fa_carry_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | CO 0.978 V (15 samples) | ss_025C_1v80 |
| ssdv_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.916 V (5 samples) | ff_125C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 0.925 V (ssd levels) | checks/sim.tcl | CON 0.821 V (15 samples) | sf_n40C_1v80 |
| ssdv_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.889 V (4 samples) | sf_125C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | CON 0.790 V (232 samples) | fs_n40C_1v80 |
| ssdv_fa_carry_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | CO 1.128 V (62 samples) | fs_n40C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | CON 1.066 V (167 samples) | fs_025C_1v80 |
| ssdv_fa_carry_1 | output high <= VDD + 0.05 V | checks/sim.tcl | CON 1.867 V (4 samples) | fs_125C_1v80 |
| ssdv_fa_carry_1 | output high >= vin 0.950 V (ssd levels) | checks/sim.tcl | CON 0.929 V (8 samples) | ss_125C_1v62 |
| ssdv_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 1.205 V (51 samples) | tt_n40C_1v80 |
| ssdv_fa_sum_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | S 0.517 V (68 samples) | ss_n40C_1v80 |
| ssdv_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 1.250 V (543 samples) | ss_n40C_1v80 |
| ssdv_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 1.215 V (51 samples) | ss_025C_1v80 |
| ssdv_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 0.956 V (18 samples) | sf_n40C_1v80 |
| ssdv_fa_sum_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | S 1.030 V (256 samples) | fs_n40C_1v80 |
| ssdv_fa_sum_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 1.182 V (93 samples) | fs_n40C_1v80 |
| ssdv_fa_sum_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | S 1.108 V (256 samples) | fs_025C_1v80 |
| ssdv_fa_sum_1 | output low <= vol 0.162 V (end of precharge or a quiet evaluate) | checks/sim.tcl | S 0.396 V (7 samples) | ss_125C_1v62 |
| ssdv_inv_rs_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | Y 0.567 V (2 samples) | ss_n40C_1v80 |
| ssdv_inv_rs_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | Y 1.038 V (2 samples) | fs_n40C_1v80 |
| ssdv_inv_rs_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | Y 1.112 V (2 samples) | fs_025C_1v80 |
| ssdv_or2_1 | output high >= vin 1.050 V (ssd levels) | checks/sim.tcl | X 0.530 V (3 samples) | ss_n40C_1v80 |
| ssdv_or2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.222 V (34 samples) | ss_n40C_1v80 |
| ssdv_or2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 0.903 V (3 samples) | ss_025C_1v80 |
| ssdv_or2_1 | output low <= vol 0.180 V (end of precharge or a quiet evaluate) | checks/sim.tcl | X 1.282 V (10 samples) | sf_n40C_1v80 |
| ssdv_or2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.034 V (24 samples) | fs_n40C_1v80 |
| ssdv_or2_1 | output high >= vin 1.125 V (ssd levels) | checks/sim.tcl | X 1.111 V (24 samples) | fs_025C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (2 samples), X1 high >= 1.149, X2 high >= 1.066 V (vin 1.025, vol 0.180); CLK->R rise 3799 ps, CLK fall->R fall 4785 ps (0.96 of the precharge phase) | tt_n40C_1v80 |
| chain ssd_and2_1 -> ssd_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssd: FAIL (14 samples), X1 high >= 1.067, X2 high >= 0.677 V (vin 1.050, vol 0.180); CLK->R rise -- ps, CLK fall->R fall -- ps (-- of the precharge phase) | ss_n40C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (16 samples), X1 high >= 0.868, X2 high >= -0.014 V (vin 1.050, vol 0.180); CLK->R rise -- ps, CLK fall->R fall -- ps (-- of the precharge phase) | ss_n40C_1v80 |
| chain rjb_and2_1 -> rjb_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain rjb: FAIL (8 samples), X1 high >= 1.080, X2 high >= 1.068 V (vin 1.150, vol 0.180); CLK->R rise 2069 ps, CLK fall->R fall 6678 ps (1.34 of the precharge phase) | ss_n40C_1v80 |
| chain ssd_and2_1 -> ssd_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssd: FAIL (4 samples), X1 high >= 1.142, X2 high >= 1.113 V (vin 1.000, vol 0.180); CLK->R rise 2790 ps, CLK fall->R fall 4727 ps (0.95 of the precharge phase) | ss_025C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (4 samples), X1 high >= 1.137, X2 high >= 1.072 V (vin 1.000, vol 0.180); CLK->R rise 3771 ps, CLK fall->R fall 5797 ps (1.16 of the precharge phase) | ss_025C_1v80 |
| chain rjb_and2_1 -> rjb_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain rjb: FAIL (1 samples), X1 high >= 1.135, X2 high >= 1.124 V (vin 1.125, vol 0.180); CLK->R rise 1515 ps, CLK fall->R fall 2017 ps (0.4 of the precharge phase) | ss_025C_1v80 |
| chain ssd_and2_1 -> ssd_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssd: FAIL (4 samples), X1 high >= 1.247, X2 high >= 1.228 V (vin 0.925, vol 0.180); CLK->R rise 2182 ps, CLK fall->R fall 5095 ps (1.02 of the precharge phase) | sf_n40C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (4 samples), X1 high >= 1.237, X2 high >= 1.159 V (vin 0.925, vol 0.180); CLK->R rise -- ps, CLK fall->R fall 16896 ps (3.38 of the precharge phase) | sf_n40C_1v80 |
| chain ssd_and2_1 -> ssd_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssd: FAIL (8 samples), X1 high >= 1.056, X2 high >= 0.972 V (vin 1.125, vol 0.180); CLK->R rise 4320 ps, CLK fall->R fall 5212 ps (1.04 of the precharge phase) | fs_n40C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (8 samples), X1 high >= 1.055, X2 high >= 0.935 V (vin 1.125, vol 0.180); CLK->R rise 5311 ps, CLK fall->R fall 5010 ps (1.0 of the precharge phase) | fs_n40C_1v80 |
| chain rjb_and2_1 -> rjb_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain rjb: FAIL (4 samples), X1 high >= 1.043, X2 high >= 0.348 V (vin 1.225, vol 0.180); CLK->R rise -- ps, CLK fall->R fall -- ps (-- of the precharge phase) | fs_n40C_1v80 |
| chain ssd_and2_1 -> ssd_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssd: FAIL (4 samples), X1 high >= 1.123, X2 high >= 1.098 V (vin 1.125, vol 0.180); CLK->R rise 2557 ps, CLK fall->R fall 3022 ps (0.6 of the precharge phase) | fs_025C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (4 samples), X1 high >= 1.124, X2 high >= 1.097 V (vin 1.125, vol 0.180); CLK->R rise 2526 ps, CLK fall->R fall 2851 ps (0.57 of the precharge phase) | fs_025C_1v80 |
| chain rjb_and2_1 -> rjb_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain rjb: FAIL (4 samples), X1 high >= 1.107, X2 high >= 1.091 V (vin 1.200, vol 0.180); CLK->R rise 2140 ps, CLK fall->R fall 1254 ps (0.25 of the precharge phase) | fs_025C_1v80 |
| chain ssdv_and2_1 -> ssdv_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain ssdv: FAIL (4 samples), X1 high >= 1.047, X2 high >= 0.987 V (vin 0.950, vol 0.162); CLK->R rise 3520 ps, CLK fall->R fall 4939 ps (0.99 of the precharge phase) | ss_125C_1v62 |
| chain rjb_and2_1 -> rjb_and2_1 -> ssd_rcv_1 | every sample right, receiver falls within the precharge phase | checks/chain.tcl | chain rjb: FAIL (4 samples), X1 high >= 1.035, X2 high >= 1.010 V (vin 1.050, vol 0.162); CLK->R rise 2311 ps, CLK fall->R fall 1971 ps (0.39 of the precharge phase) | ss_125C_1v62 |
<!-- end of corners -->
