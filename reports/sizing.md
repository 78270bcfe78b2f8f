# Schematic-level sizing and margin study (ngspice)

Scope: dom_and2_1, rjb_and2_1, ssd_and2_1, ssdv_and2_1, ssd_inv_rs_1, ssdv_inv_rs_1, ssd_rcv_1, all at
the schematic level (no parasitics). Nothing in `schematics/` was changed. §6 lists the sizes to apply.

**Setup for every figure below** unless a table says otherwise: VDD = VPWR = 1.8 V; models are
`build/models/<corner>.spice` (the transistor-only subset of the kit's *combined* library) with `.temp`.
Corners are named process_temperature_VDD. Inputs and CLK are ideal PWL sources with a 62.5 ps linear ramp
(= 50 ps 10–90 %). CLK is full swing (0/1.8 V). The output load is 5 fF on X/Y. V_REF is an ideal source
whose value comes from §1. VPB = VPWR and VNB = VGND. "2 fingers" means two parallel 0.65 µm devices
(`m 2` in `char/sizing/sizes.tcl`).

Scripts: `char/sizing/lib.tcl` (deck writer, parallel runner, .meas parser),
`char/sizing/sizing.tcl` (the steps), `char/sizing/sizes.tcl` (size sets `cur` = committed, `rec` =
recommended) and `char/sizing/explore.tcl` (the sweeps behind the choices). Decks and logs go to
`build/sizing/<set>/<step>/…`, and each step also writes its table as `build/sizing/<set>/<step>.md`.
Re-run with:

```
make models && make build/sch/ssdv_and2_1.spice build/sch/ssdv_inv_rs_1.spice
tclsh char/sizing/sizing.tcl rec vref clamp func vmin inv rcv energy bands   # ~15 min on 8 cores
tclsh char/sizing/explore.tcl keeper|hold|grid|cand|rjb|rcv|inv|n1|n1hi      # sweeps (keeper: ~4000 decks)
```

Tables are for the **recommended sizes (`rec`)** unless they are marked `cur` (the committed provisional sizes).

## Summary

* **n=0 works** for every cell at tt_025C_1v80 and ss_100C_1v80 once the sizes in §6 are applied. With the
  committed sizes, rjb_and2_1 fails at every corner: its 0.42/0.15 keeper beats the pull-down when the inputs
  are at 1.12 V.
* **n=1 does not work** at tt_025C_1v80 for any reduced-swing cell, and not at ss_100C_1v80 with the
  1-nA V_REF (§3.2).
* Stated swing at n=0 for tt_025C + ss_100C, to be enforced at ≥ 5 ns into the phase:
  **ssd/ssdv X, Y: 1.10 .. 1.40 V**; **ssd/ssdv PRE: 1.10 .. 1.35 V**; **rjb X: 1.10 .. 1.38 V**. These are
  the measured 1.116 .. 1.351 V widened by about 20–50 mV; see §2.
* ss_n40C_1v80 (not a sign-off corner): ssd_and2_1 works but only just (0.03 V of input margin, 3.3 ns
  delay). ssdv_and2_1 fails there: PRE reaches only 0.06 V in the 5 ns precharge. The inverters take 2.1–3.5 ns
  there. The receiver needs A ≥ 1.00 V there, above the 0.88 V that ssd_and2_1 gives in 5 ns.
* Energy per cycle, 10 ns, all-ones vector, tt_025C, n=0: dom 40.7 fJ, rjb 32.7 fJ, ssd 22.2 fJ, ssdv 20.0 fJ.

## 1. V_REF levels

n=0: V_REF = VPWR = 1.800 V. n=1: one diode-connected nfet_01v8 (W 0.65, L 0.15, gate = drain = VPWR,
source = V_REF, body = VGND), DC operating point. "1 nA" means a 1 nA sink on V_REF. "20 clamp gates" means
no sink, only the gates of 20 nfet_01v8 0.65/0.15 clamp devices (drain VPWR, source/body 0 V, which gives the
largest gate leakage) plus the diode's own junction leakage.

| corner | n=0 V_REF | n=1 V_REF, 1 nA bleed | n=1 V_REF, 20 clamp gates only |
|---|---|---|---|
| tt_025C_1v80 | 1.800 | 1.239 | 1.429 |
| ss_100C_1v80 | 1.800 | 1.278 | 1.505 |
| ff_n40C_1v80 | 1.800 | 1.213 | 1.372 |
| ss_n40C_1v80 | 1.800 | 1.118 | 1.272 |
| ff_100C_1v80 | 1.800 | 1.378 | 1.607 |


The 1-nA value ("lo") is the V_REF used for every n=1 figure below, because it is the lower and therefore
worse case. The gates-only value ("hi") gives the upper end of the swing bands and the best-case n=1 check in §3.2.

## 2. Clamp levels and stated swing bands

Bench: inputs at 1.8 V. AND2: CLK = 1 with A = B = 1 for 20 ns, then precharge (CLK = 0) for 1 µs, then
evaluate (CLK = 1, A = B = 1) for 1 µs. PRE/XC are read 5 ns and 1 µs into the precharge; X/YC are read
5 ns and 1 µs into the evaluate. Inverters: A falls at 20 ns, and Y is read 5 ns and 1 µs later.
The table shows the rec sizes with the 1-nA V_REF. Levels are in V.

| cell | corner | n | V_REF | PRE 5ns | PRE 1us | XC 5ns | XC 1us | X(Y) 5ns | X(Y) 1us | YC(YN) 5ns | YC(YN) 1us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ssd_inv_rs_1 | tt_025C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.134 | 1.305 | 1.136 | 1.305 |
| ssd_inv_rs_1 | tt_025C_1v80 | 1 | 1.239 (lo) | -- | -- | -- | -- | -0.044 | 0.814 | 0.650 | 0.814 |
| ssd_inv_rs_1 | ss_100C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.148 | 1.350 | 1.149 | 1.350 |
| ssd_inv_rs_1 | ss_100C_1v80 | 1 | 1.278 (lo) | -- | -- | -- | -- | 0.073 | 0.905 | 0.655 | 0.905 |
| ssd_inv_rs_1 | ff_n40C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.119 | 1.272 | 1.120 | 1.272 |
| ssd_inv_rs_1 | ff_n40C_1v80 | 1 | 1.213 (lo) | -- | -- | -- | -- | -0.064 | 0.703 | 0.643 | 0.707 |
| ssd_inv_rs_1 | ss_n40C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 0.171 | 1.175 | 0.987 | 1.176 |
| ssd_inv_rs_1 | ss_n40C_1v80 | 1 | 1.118 (lo) | -- | -- | -- | -- | -0.071 | -0.061 | 0.492 | 0.612 |
| ssdv_inv_rs_1 | tt_025C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.133 | 1.303 | 1.135 | 1.303 |
| ssdv_inv_rs_1 | tt_025C_1v80 | 1 | 1.239 (lo) | -- | -- | -- | -- | -0.026 | 0.813 | 0.653 | 0.813 |
| ssdv_inv_rs_1 | ss_100C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.142 | 1.349 | 1.142 | 1.349 |
| ssdv_inv_rs_1 | ss_100C_1v80 | 1 | 1.278 (lo) | -- | -- | -- | -- | 0.105 | 0.904 | 0.659 | 0.904 |
| ssdv_inv_rs_1 | ff_n40C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 1.119 | 1.270 | 1.121 | 1.270 |
| ssdv_inv_rs_1 | ff_n40C_1v80 | 1 | 1.213 (lo) | -- | -- | -- | -- | -0.060 | 0.616 | 0.653 | 0.688 |
| ssdv_inv_rs_1 | ss_n40C_1v80 | 0 | 1.800 (lo) | -- | -- | -- | -- | 0.323 | 1.175 | 0.978 | 1.175 |
| ssdv_inv_rs_1 | ss_n40C_1v80 | 1 | 1.118 (lo) | -- | -- | -- | -- | -0.070 | -0.056 | 0.570 | 0.602 |
| ssd_and2_1 | tt_025C_1v80 | 0 | 1.800 (lo) | 1.126 | 1.257 | 1.126 | 1.257 | 1.136 | 1.305 | 1.135 | 1.305 |
| ssd_and2_1 | tt_025C_1v80 | 1 | 1.239 (lo) | -0.285 | 0.889 | 0.600 | 0.889 | 0.111 | 0.816 | 0.600 | 0.816 |
| ssd_and2_1 | ss_100C_1v80 | 0 | 1.800 (lo) | 1.134 | 1.303 | 1.134 | 1.304 | 1.144 | 1.351 | 1.144 | 1.351 |
| ssd_and2_1 | ss_100C_1v80 | 1 | 1.278 (lo) | 0.098 | 0.941 | 0.608 | 0.941 | 0.556 | 0.906 | 0.614 | 0.906 |
| ssd_and2_1 | ff_n40C_1v80 | 0 | 1.800 (lo) | 1.129 | 1.261 | 1.129 | 1.261 | 1.134 | 1.272 | 1.135 | 1.272 |
| ssd_and2_1 | ff_n40C_1v80 | 1 | 1.213 (lo) | -0.317 | 0.877 | 0.598 | 0.877 | -0.038 | 0.744 | 0.604 | 0.744 |
| ssd_and2_1 | ss_n40C_1v80 | 0 | 1.800 (lo) | 0.798 | 1.137 | 0.950 | 1.138 | 0.884 | 1.176 | 0.955 | 1.176 |
| ssd_and2_1 | ss_n40C_1v80 | 1 | 1.118 (lo) | -0.359 | 0.578 | 0.489 | 0.676 | 0.704 | 0.703 | 0.699 | 0.703 |
| ssdv_and2_1 | tt_025C_1v80 | 0 | 1.800 (lo) | 1.116 | 1.261 | 1.117 | 1.262 | 1.124 | 1.302 | 1.123 | 1.302 |
| ssdv_and2_1 | tt_025C_1v80 | 1 | 1.239 (lo) | -0.411 | 0.885 | 0.645 | 0.885 | 0.003 | 0.812 | 0.654 | 0.812 |
| ssdv_and2_1 | ss_100C_1v80 | 0 | 1.800 (lo) | 1.122 | 1.307 | 1.122 | 1.308 | 1.139 | 1.346 | 1.143 | 1.346 |
| ssdv_and2_1 | ss_100C_1v80 | 1 | 1.278 (lo) | -0.353 | 0.937 | 0.659 | 0.937 | 0.112 | 0.903 | 0.660 | 0.903 |
| ssdv_and2_1 | ff_n40C_1v80 | 0 | 1.800 (lo) | 1.120 | 1.264 | 1.121 | 1.264 | 1.118 | 1.270 | 1.117 | 1.270 |
| ssdv_and2_1 | ff_n40C_1v80 | 1 | 1.213 (lo) | -0.348 | 0.869 | 0.638 | 0.866 | -0.023 | 0.613 | 0.662 | 0.688 |
| ssdv_and2_1 | ss_n40C_1v80 | 0 | 1.800 (lo) | 0.056 | 1.141 | 0.974 | 1.143 | 0.329 | 1.174 | 0.978 | 1.174 |
| ssdv_and2_1 | ss_n40C_1v80 | 1 | 1.118 (lo) | -0.349 | 0.495 | 0.789 | 0.601 | 0.741 | 0.745 | 0.769 | 0.745 |
| rjb_and2_1 | tt_025C_1v80 | 0 | 1.800 (lo) | 1.800 | 1.800 | -- | -- | 1.117 | 1.288 | 1.807 | 1.801 |
| rjb_and2_1 | tt_025C_1v80 | 1 | 1.239 (lo) | 1.800 | 1.800 | -- | -- | 0.619 | 0.794 | 1.795 | 1.800 |
| rjb_and2_1 | ss_100C_1v80 | 0 | 1.800 (lo) | 1.800 | 1.799 | -- | -- | 1.122 | 1.330 | 1.799 | 1.800 |
| rjb_and2_1 | ss_100C_1v80 | 1 | 1.278 (lo) | 1.800 | 1.799 | -- | -- | 0.668 | 0.879 | 1.799 | 1.801 |
| rjb_and2_1 | ff_n40C_1v80 | 0 | 1.800 (lo) | 1.800 | 1.800 | -- | -- | 1.116 | 1.258 | 1.802 | 1.799 |
| rjb_and2_1 | ff_n40C_1v80 | 1 | 1.213 (lo) | 1.800 | 1.800 | -- | -- | 0.584 | 0.729 | 1.799 | 1.799 |
| rjb_and2_1 | ss_n40C_1v80 | 0 | 1.800 (lo) | 1.800 | 1.800 | -- | -- | 1.021 | 1.163 | 1.799 | 1.802 |
| rjb_and2_1 | ss_n40C_1v80 | 1 | 1.118 (lo) | 1.800 | 1.800 | -- | -- | 0.425 | 0.566 | 1.803 | 1.800 |

The same at n=1 with the gates-only V_REF ("hi"), tt_025C and ss_100C:

| ssd_inv_rs_1 | tt_025C_1v80 | 1 | 1.429 (hi) | -- | -- | -- | -- | 0.149 | 0.982 | 0.759 | 0.982 |
| ssd_inv_rs_1 | ss_100C_1v80 | 1 | 1.505 (hi) | -- | -- | -- | -- | 0.704 | 1.099 | 0.795 | 1.099 |
| ssdv_inv_rs_1 | tt_025C_1v80 | 1 | 1.429 (hi) | -- | -- | -- | -- | 0.180 | 0.981 | 0.761 | 0.981 |
| ssdv_inv_rs_1 | ss_100C_1v80 | 1 | 1.505 (hi) | -- | -- | -- | -- | 0.726 | 1.097 | 0.802 | 1.097 |
| ssd_and2_1 | tt_025C_1v80 | 1 | 1.429 (hi) | 0.467 | 0.980 | 0.722 | 0.980 | 0.658 | 0.982 | 0.731 | 0.982 |
| ssd_and2_1 | ss_100C_1v80 | 1 | 1.505 (hi) | 0.792 | 1.066 | 0.807 | 1.066 | 0.877 | 1.099 | 0.877 | 1.099 |
| ssdv_and2_1 | tt_025C_1v80 | 1 | 1.429 (hi) | -0.202 | 0.979 | 0.752 | 0.979 | 0.183 | 0.980 | 0.761 | 0.980 |
| ssdv_and2_1 | ss_100C_1v80 | 1 | 1.505 (hi) | 0.315 | 1.067 | 0.791 | 1.068 | 0.705 | 1.097 | 0.798 | 1.097 |
| rjb_and2_1 | tt_025C_1v80 | 1 | 1.429 (hi) | 1.800 | 1.800 | -- | -- | 0.786 | 0.962 | 1.797 | 1.800 |
| rjb_and2_1 | ss_100C_1v80 | 1 | 1.505 (hi) | 1.800 | 1.799 | -- | -- | 0.865 | 1.075 | 1.815 | 1.800 |

Ranges: low end = lowest 5-ns level; high end = highest 1-µs level over both V_REF cases
(`build/sizing/rec/bands.md`).

| cell | node | n | tt_025C + ss_100C | all 5 corners (+ff_n40C, ss_n40C, ff_100C) |
|---|---|---|---|---|
| ssd_and2_1 | PRE | 0 | 1.126 .. 1.303 | 0.798 .. 1.487 |
| ssd_and2_1 | PRE | 1 | -0.285 .. 1.066 | -0.359 .. 1.308 |
| ssd_and2_1 | X | 0 | 1.136 .. 1.351 | 0.884 .. 1.451 |
| ssd_and2_1 | X | 1 | 0.111 .. 1.099 | -0.038 .. 1.285 |
| ssdv_and2_1 | PRE | 0 | 1.116 .. 1.307 | 0.056 .. 1.456 |
| ssdv_and2_1 | PRE | 1 | -0.411 .. 1.067 | -0.411 .. 1.297 |
| ssdv_and2_1 | X | 0 | 1.124 .. 1.346 | 0.329 .. 1.447 |
| ssdv_and2_1 | X | 1 | 0.003 .. 1.097 | -0.023 .. 1.281 |
| ssd_inv_rs_1 | Y | 0 | 1.134 .. 1.350 | 0.171 .. 1.450 |
| ssd_inv_rs_1 | Y | 1 | -0.044 .. 1.099 | -0.072 .. 1.284 |
| ssdv_inv_rs_1 | Y | 0 | 1.133 .. 1.349 | 0.323 .. 1.449 |
| ssdv_inv_rs_1 | Y | 1 | -0.026 .. 1.097 | -0.070 .. 1.282 |
| rjb_and2_1 | X | 0 | 1.117 .. 1.330 | 1.021 .. 1.429 |
| rjb_and2_1 | X | 1 | 0.619 .. 1.075 | 0.425 .. 1.262 |


**Proposed stated swing (sign-off at tt_025C_1v80 and ss_100C_1v80, n=0, 5 fF, level checked ≥ 5 ns into the phase):**

| cell | node | stated high level | measured (schematic) |
|---|---|---|---|
| ssd_and2_1 | X | 1.10 .. 1.40 V | 1.136 .. 1.351 V |
| ssd_and2_1 | PRE (precharge) | 1.10 .. 1.35 V | 1.126 .. 1.303 V |
| ssdv_and2_1 | X | 1.10 .. 1.40 V | 1.124 .. 1.346 V |
| ssdv_and2_1 | PRE | 1.10 .. 1.35 V | 1.116 .. 1.307 V |
| ssd_inv_rs_1 | Y | 1.10 .. 1.40 V | 1.134 .. 1.350 V |
| ssdv_inv_rs_1 | Y | 1.10 .. 1.40 V | 1.133 .. 1.349 V |
| rjb_and2_1 | X | 1.10 .. 1.38 V | 1.117 .. 1.330 V |
| all | low level | < 0.05 V | ≤ 0.02 V (0-vectors: X0max in §3) |

The 1-µs level is higher than the 5-ns level by 0.17–0.21 V. The clamp nFET is in subthreshold at the end
of the rise, so the node keeps creeping up. ff_100C would reach 1.45 V (ssd X) and 1.49 V (ssd PRE). ss_n40C
reaches only 0.88 V (ssd X, 5 ns). No n=1 band is proposed because n=1 does not work (§3.2).

## 3. Functional margin

### 3.1 All vectors with reduced-swing inputs

Bench: 8 cycles with AB = 00 11 10 11 01 11 00 11. The inputs are RZ: high from 0.5 ns before CLK rises to
0.5 ns after it falls, at VIN = the same cell type's own X level 5 ns into the evaluate (§2) at that corner and n.
dom uses 1.8 V. Period 10 ns (5/5) and 1 µs (500/500 ns; this checks hold). Delay = CLK at 0.9 V to X at VIN/2
(50 % of the swing), worst of the four 11 cycles. X0max = highest X in any 0-vector evaluate. PREhold = lowest
PRE / PRE at the start of the evaluate, over the 0-vectors.
Pass = every 11 reaches VIN/2 and every 0 stays < 0.3 V.

| cell | corner | n | period | VIN (V) | pass | delay (ps) | X0max (V) | PREhold |
|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | tt_025C_1v80 | 0 | 10n | 1.800 | yes | 117 | 0.002 | 1.00 |
| dom_and2_1 | tt_025C_1v80 | 0 | 1u | 1.800 | yes | 120 | 0.002 | 1.00 |
| dom_and2_1 | ss_100C_1v80 | 0 | 10n | 1.800 | yes | 145 | 0.002 | 1.00 |
| dom_and2_1 | ss_100C_1v80 | 0 | 1u | 1.800 | yes | 150 | 0.002 | 1.00 |
| dom_and2_1 | ff_n40C_1v80 | 0 | 10n | 1.800 | yes | 97 | 0.001 | 1.00 |
| dom_and2_1 | ff_n40C_1v80 | 0 | 1u | 1.800 | yes | 100 | 0.001 | 1.00 |
| dom_and2_1 | ss_n40C_1v80 | 0 | 10n | 1.800 | yes | 129 | 0.002 | 1.00 |
| dom_and2_1 | ss_n40C_1v80 | 0 | 1u | 1.800 | yes | 131 | 0.002 | 1.00 |
| dom_and2_1 | ff_100C_1v80 | 0 | 10n | 1.800 | yes | 108 | 0.002 | 1.00 |
| dom_and2_1 | ff_100C_1v80 | 0 | 1u | 1.800 | yes | 112 | 0.002 | 1.00 |
| rjb_and2_1 | tt_025C_1v80 | 0 | 10n | 1.117 | yes | 247 | 0.006 | 1.00 |
| rjb_and2_1 | tt_025C_1v80 | 0 | 1u | 1.117 | yes | 273 | 0.006 | 1.00 |
| rjb_and2_1 | tt_025C_1v80 | 1 | 10n | 0.619 | **NO** | -- | 0.006 | 1.00 |
| rjb_and2_1 | tt_025C_1v80 | 1 | 1u | 0.619 | **NO** | -- | 0.006 | 1.00 |
| rjb_and2_1 | ss_100C_1v80 | 0 | 10n | 1.122 | yes | 322 | 0.008 | 1.00 |
| rjb_and2_1 | ss_100C_1v80 | 0 | 1u | 1.122 | yes | 342 | 0.009 | 1.00 |
| rjb_and2_1 | ss_100C_1v80 | 1 | 10n | 0.668 | **NO** | -- | 0.008 | 1.00 |
| rjb_and2_1 | ss_100C_1v80 | 1 | 1u | 0.668 | **NO** | -- | 0.009 | 1.00 |
| rjb_and2_1 | ff_n40C_1v80 | 0 | 10n | 1.116 | yes | 181 | 0.005 | 1.00 |
| rjb_and2_1 | ff_n40C_1v80 | 0 | 1u | 1.116 | yes | 192 | 0.004 | 1.00 |
| rjb_and2_1 | ff_n40C_1v80 | 1 | 10n | 0.584 | **NO** | -- | 0.005 | 1.00 |
| rjb_and2_1 | ff_n40C_1v80 | 1 | 1u | 0.584 | **NO** | -- | 0.004 | 1.00 |
| rjb_and2_1 | ss_n40C_1v80 | 0 | 10n | 1.021 | yes | 699 | 0.006 | 1.00 |
| rjb_and2_1 | ss_n40C_1v80 | 0 | 1u | 1.021 | yes | 598 | 0.006 | 1.00 |
| rjb_and2_1 | ss_n40C_1v80 | 1 | 10n | 0.425 | **NO** | -- | 0.006 | 1.00 |
| rjb_and2_1 | ss_n40C_1v80 | 1 | 1u | 0.425 | **NO** | -- | 0.006 | 1.00 |
| rjb_and2_1 | ff_100C_1v80 | 0 | 10n | 1.218 | yes | 161 | 0.006 | 1.00 |
| rjb_and2_1 | ff_100C_1v80 | 0 | 1u | 1.218 | yes | 177 | 0.006 | 1.00 |
| rjb_and2_1 | ff_100C_1v80 | 1 | 10n | 0.841 | **NO** | -- | 0.006 | 1.00 |
| rjb_and2_1 | ff_100C_1v80 | 1 | 1u | 0.841 | **NO** | -- | 0.006 | 1.00 |
| ssd_and2_1 | tt_025C_1v80 | 0 | 10n | 1.136 | yes | 551 | 0.014 | 1.00 |
| ssd_and2_1 | tt_025C_1v80 | 0 | 1u | 1.136 | yes | 552 | 0.013 | 1.00 |
| ssd_and2_1 | tt_025C_1v80 | 1 | 10n | 0.111 | **NO** | -- | 0.016 | 1.00 |
| ssd_and2_1 | tt_025C_1v80 | 1 | 1u | 0.111 | **NO** | -- | 0.017 | 1.00 |
| ssd_and2_1 | ss_100C_1v80 | 0 | 10n | 1.144 | yes | 547 | 0.018 | 1.00 |
| ssd_and2_1 | ss_100C_1v80 | 0 | 1u | 1.144 | yes | 541 | 0.018 | 1.00 |
| ssd_and2_1 | ss_100C_1v80 | 1 | 10n | 0.556 | **NO** | -- | 0.031 | 1.00 |
| ssd_and2_1 | ss_100C_1v80 | 1 | 1u | 0.556 | yes | 113968 | 0.023 | 1.00 |
| ssd_and2_1 | ff_n40C_1v80 | 0 | 10n | 1.134 | yes | 559 | 0.011 | 1.00 |
| ssd_and2_1 | ff_n40C_1v80 | 0 | 1u | 1.134 | yes | 562 | 0.010 | 1.00 |
| ssd_and2_1 | ff_n40C_1v80 | 1 | 10n | 0.050 | **NO** | -- | 0.016 | 1.00 |
| ssd_and2_1 | ff_n40C_1v80 | 1 | 1u | 0.050 | **NO** | -- | 0.017 | 1.00 |
| ssd_and2_1 | ss_n40C_1v80 | 0 | 10n | 0.884 | yes | 3274 | 0.185 | 1.00 |
| ssd_and2_1 | ss_n40C_1v80 | 0 | 1u | 0.884 | yes | 3243 | 0.012 | 1.00 |
| ssd_and2_1 | ss_n40C_1v80 | 1 | 10n | 0.704 | **NO** | -- | 0.032 | 1.00 |
| ssd_and2_1 | ss_n40C_1v80 | 1 | 1u | 0.704 | **NO** | -- | 0.625 | 1.00 |
| ssd_and2_1 | ff_100C_1v80 | 0 | 10n | 1.242 | yes | 280 | 0.015 | 1.00 |
| ssd_and2_1 | ff_100C_1v80 | 0 | 1u | 1.242 | yes | 282 | 0.014 | 1.00 |
| ssd_and2_1 | ff_100C_1v80 | 1 | 10n | 0.869 | yes | 870 | 0.017 | 1.00 |
| ssd_and2_1 | ff_100C_1v80 | 1 | 1u | 0.869 | yes | 925 | 0.015 | 1.00 |
| ssdv_and2_1 | tt_025C_1v80 | 0 | 10n | 1.124 | yes | 844 | 0.009 | 1.00 |
| ssdv_and2_1 | tt_025C_1v80 | 0 | 1u | 1.124 | yes | 837 | 0.008 | 1.00 |
| ssdv_and2_1 | tt_025C_1v80 | 1 | 10n | 0.050 | **NO** | -- | 0.008 | 1.00 |
| ssdv_and2_1 | tt_025C_1v80 | 1 | 1u | 0.050 | **NO** | -- | 0.008 | 1.00 |
| ssdv_and2_1 | ss_100C_1v80 | 0 | 10n | 1.139 | yes | 790 | 0.011 | 1.00 |
| ssdv_and2_1 | ss_100C_1v80 | 0 | 1u | 1.139 | yes | 777 | 0.011 | 1.00 |
| ssdv_and2_1 | ss_100C_1v80 | 1 | 10n | 0.112 | **NO** | -- | 0.010 | 1.00 |
| ssdv_and2_1 | ss_100C_1v80 | 1 | 1u | 0.112 | **NO** | -- | 0.009 | 1.00 |
| ssdv_and2_1 | ff_n40C_1v80 | 0 | 10n | 1.118 | yes | 886 | 0.007 | 1.00 |
| ssdv_and2_1 | ff_n40C_1v80 | 0 | 1u | 1.118 | yes | 871 | 0.007 | 1.00 |
| ssdv_and2_1 | ff_n40C_1v80 | 1 | 10n | 0.050 | **NO** | -- | 0.007 | 1.00 |
| ssdv_and2_1 | ff_n40C_1v80 | 1 | 1u | 0.050 | **NO** | -- | 0.007 | 1.00 |
| ssdv_and2_1 | ss_n40C_1v80 | 0 | 10n | 0.329 | **NO** | -- | 0.007 | 1.00 |
| ssdv_and2_1 | ss_n40C_1v80 | 0 | 1u | 0.329 | **NO** | -- | 0.007 | 1.00 |
| ssdv_and2_1 | ss_n40C_1v80 | 1 | 10n | 0.741 | **NO** | -- | 0.006 | 1.00 |
| ssdv_and2_1 | ss_n40C_1v80 | 1 | 1u | 0.741 | **NO** | -- | 0.318 | 1.00 |
| ssdv_and2_1 | ff_100C_1v80 | 0 | 10n | 1.240 | yes | 327 | 0.009 | 1.00 |
| ssdv_and2_1 | ff_100C_1v80 | 0 | 1u | 1.240 | yes | 325 | 0.009 | 1.00 |
| ssdv_and2_1 | ff_100C_1v80 | 1 | 10n | 0.846 | yes | 1441 | 0.009 | 1.00 |
| ssdv_and2_1 | ff_100C_1v80 | 1 | 1u | 0.846 | yes | 1491 | 0.008 | 1.00 |


For comparison, with the committed (`cur`) sizes, n=0, 10 ns: rjb_and2_1 fails everywhere because the keeper
holds PRE at 1.42 V. ssd_and2_1 passes at tt/ss_100C with 775/760 ps and fails at ss_n40C (its own level is
only 0.60 V). ssdv_and2_1 passes with 1184/1147 ps. See `build/sizing/cur/func.md`.

### 3.2 Where n=1 stops working

n=1 fails at tt_025C_1v80 for every reduced-swing cell, with either V_REF.

* **ssd_and2_1 / ssdv_and2_1, node PRE (precharge).** XC sits at V_REF − Vthn ≈ 0.60 V, so MPC has only
  |Vgs| ≈ 0.60 V. That is about |Vtp| (0.52–0.62 V at Vds 1.8 V). PRE 5 ns into the precharge, 1-nA V_REF:
  −0.29 V (tt_025C), +0.10 V (ss_100C), −0.32 V (ff_n40C), −0.36 V (ss_n40C). The CLK fall couples PRE below
  ground and MPC cannot recover it. The needed level is ≥ 0.6 V, so PRE is short by 0.5–0.9 V. X then
  reaches only 0.11 V (tt) / 0.56 V (ss_100C) in 5 ns.
  With the gates-only V_REF (1.429 / 1.505 V): ssd passes at ss_100C (1577 ps) and fails at tt (PRE 0.47 V,
  X 0.66 V). ssdv fails at both.
  At ff_100C with the 1-nA V_REF, ssd passes (870 ps, X level 0.87 V).
  Also tried, and still no pass: precharge and inverter pFETs both pfet_01v8_lvt W 1.2 / L 0.35. X then
  reaches 0.56–0.64 V, and with 0.6 V inputs the stack never discharges PRE. ss_n40C stays dead
  (`build/sizing/explore/n1/ex_n1.md`).
* **rjb_and2_1, node X as the next stage's input.** X reaches 0.619 V (tt) and 0.668 V (ss_100C) in 5 ns,
  and 0.79 / 0.88 V after 1 µs. The gates-only V_REF gives 0.786 / 0.865 V. A following rjb_and2_1 needs
  ≥ 0.95 V (§3.3), so it is short by 0.33 V (tt) and 0.28 V (ss_100C). The n=1 rows in §3.1 fail this way:
  X stays 0.
* **ssd_rcv_1** at n=1: AB's high level is ≈ 0.6 V, which is too low to flip MN2 against MP2. X never falls
  back at tt_025C, ff_n40C or ss_n40C, even with A = 1.8 V (§4).

### 3.3 Keeper against pull-down (lowest input high that still evaluates)

Bench: 10 ns period, vectors 00 11 10 11, n=0, inputs swept 0.60..1.40 V in 50 mV steps.
Pass = each 11 reaches 50 % of the cell's own level within the 5 ns evaluate and the 10 cycle stays < 0.3 V.
Margin = the cell type's own 5-ns X level minus the lowest passing input. rec sizes:


With the committed keeper (rjb MPK 0.42/0.15) rjb needs ≥ 1.25 V (tt) / 1.30 V (ss_100C) against its own
1.12 V level, so the margin is −0.13 / −0.17 V. In that state a 10 ns cycle costs 261 fJ at tt, because the
keeper and the pull-down fight all evaluate long (`build/sizing/cur/energy.md`).

Keeper sweep: pfet_01v8_hvt W 0.42, L varied (`explore.tcl keeper`). The ssd/ssdv rows used a variant with
MPC and MPI at W 1.2 / 1.0, otherwise committed sizes. Values are the lowest passing input high in V:

| cell | keeper L (um) | tt_025C n=0 | ss_100C n=0 | ss_n40C n=0 |
|---|---|---|---|---|
| rjb_and2_1 | 0.15 | 1.25 | 1.3 | 1.25 |
| rjb_and2_1 | 0.25 | 1.2 | 1.2 | 1.2 |
| rjb_and2_1 | 0.35 | 1.1 | 1.15 | 1.15 |
| rjb_and2_1 | 0.5 | 1.05 | 1.25 | 1.3 |
| rjb_and2_1 | 0.75 | 1.0 | 1.0 | 1.05 |
| rjb_and2_1 | 1.0 | 0.95 | 0.95 | 1.0 |
| ssd_and2_1 | 0.15 | 0.8 | 0.8 | 0.9 |
| ssd_and2_1 | 0.25 | 0.8 | 0.8 | 0.9 |
| ssd_and2_1 | 0.35 | 0.8 | 0.8 | 0.9 |
| ssd_and2_1 | 0.5 | 0.8 | 0.85 | 1.0 |
| ssd_and2_1 | 0.75 | 0.8 | 0.8 | 0.9 |
| ssd_and2_1 | 1.0 | 0.8 | 0.8 | 0.95 |
| ssdv_and2_1 | 0.15 | 0.8 | 0.8 | none |
| ssdv_and2_1 | 0.25 | 0.75 | 0.75 | none |
| ssdv_and2_1 | 0.35 | 0.75 | 0.75 | none |
| ssdv_and2_1 | 0.5 | 0.75 | 0.8 | none |
| ssdv_and2_1 | 0.75 | 0.75 | 0.75 | none |
| ssdv_and2_1 | 1.0 | 0.8 | 0.8 | none |
| dom_and2_1 | 0.15 | 1.25 | 1.3 | 1.25 |
| dom_and2_1 | 0.25 | 1.2 | 1.2 | 1.2 |
| dom_and2_1 | 0.35 | 1.1 | 1.15 | 1.15 |
| dom_and2_1 | 0.5 | 1.05 | 1.25 | 1.3 |
| dom_and2_1 | 0.75 | 1.0 | 1.0 | 1.05 |
| dom_and2_1 | 1.0 | 0.95 | 0.95 | 1.0 |

* In ssd/ssdv the keeper's source is XC, so its |Vgs| is at most ≈ 1.1 V and it is off once X is high.
  The lowest passing input (0.75–0.85 V) does not depend on L; it is set by the 3-nFET stack and MPI. Keep
  0.42/0.15.
* In rjb the keeper has |Vgs| = 1.8 V until X rises, so L is the only knob (W is already the minimum 0.42).
  L ≤ 0.5 does not give margin at the rjb level of 1.12 V. **L = 1.0** gives 0.95 V (tt, ss_100C) and 1.0 V
  (ss_n40C).
* **Do not use hvt L 0.45–0.5.** The pfet_01v8_hvt model bin there is stronger than L 0.35. At ss_100C,
  |Vgs| 1.8 V, |Vds| 0.9 V, W 0.42: L 0.15 / 0.35 / 0.45 / 0.5 / 0.75 / 1.0 → 37 / 25 / 46 / 35 / 11 / 7.9 µA.
  That is why L 0.5 is worse than L 0.35 in the table. pfet_01v8 is monotonic in L.
* Hold: 1 MHz (500 ns evaluate), vectors 10/01/00, inputs 0 V. For every L in 0.15..1.0, PRE droops ≤ 12 mV
  and X0max ≤ 0.08 V at ff_100C_1v80, ss_100C and tt (`build/sizing/explore/hold/ex_keeper_hold.md`). The
  1 MHz rows of §3.1 agree: PREhold 1.00.

## 4. ssd_rcv_1 (reduced swing to full swing)

Bench: A steps 0 → VA at 5 ns, stays high 500 ns, then low 500 ns. 5 fF on X; V_REF from §1. Delay = A at VA/2
to X at 0.9 V. Static current = mean over the last 50 ns of each half (positive = drawn from the source).
Pass = X > 1.62 V at the end of the high half, < 0.18 V at the end of the low half, and both edges switch.
VA is swept 0.50..1.80 V in 50 mV steps. rec sizes:

| corner | n | lowest passing A high (V) | A high used below (V) | A->X rise (ps) | A->X fall (ps) | I(VPWR) A=1 (nA) | I(VPWR) A=0 (nA) | I(V_REF) A=1 (pA) | I(V_REF) A=0 (pA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0.9 | 1.15 | 143 | 866 | -0.02 | 0.34 | 23.49 | -24.80 |
| tt_025C_1v80 | 0 | 0.9 | 1.80 | 83 | 883 | -0.01 | 0.34 | 4.15 | -23.57 |
| tt_025C_1v80 | 1 | none | 0.50 | -- | -- | 44.39 | 0.32 | -15.37 | -24.61 |
| tt_025C_1v80 | 1 | none | 1.80 | 84 | -- | -0.01 | 13094.05 | 1.17 | -24.36 |
| ss_100C_1v80 | 0 | 0.85 | 1.15 | 173 | 840 | 0.06 | 1.37 | 20.15 | -28.75 |
| ss_100C_1v80 | 0 | 0.85 | 1.80 | 97 | 853 | 0.01 | 1.41 | 25.05 | -28.83 |
| ss_100C_1v80 | 1 | 0.85 | 0.55 | -- | -- | 281.40 | 1.40 | -0.06 | -28.45 |
| ss_100C_1v80 | 1 | 0.85 | 1.80 | 97 | 357832 | 0.02 | 1.90 | 1.78 | -84.17 |
| ff_n40C_1v80 | 0 | 0.9 | 1.15 | 116 | 846 | -0.02 | 0.24 | 20.99 | -11.76 |
| ff_n40C_1v80 | 0 | 0.9 | 1.80 | 71 | 831 | -0.00 | 0.26 | 2.25 | -11.44 |
| ff_n40C_1v80 | 1 | none | 0.50 | -- | -- | 19.64 | 0.23 | 14.28 | -29.86 |
| ff_n40C_1v80 | 1 | none | 1.80 | 72 | -- | -0.02 | 7331.59 | 1.16 | -31.10 |
| ss_n40C_1v80 | 0 | 1.0 | 0.90 | -- | -- | 13050.72 | 0.17 | 2.88 | -18.43 |
| ss_n40C_1v80 | 0 | 1.0 | 1.80 | 103 | 7824 | 0.05 | 0.20 | 1.72 | -16.83 |
| ss_n40C_1v80 | 1 | none | 0.70 | -- | -- | 557.78 | 0.08 | 0.58 | -13.03 |
| ss_n40C_1v80 | 1 | none | 1.80 | 104 | -- | 0.05 | 0.07 | 0.91 | -12.16 |


* Lowest working A high, n=0: 0.90 V (tt_025C), 0.85 V (ss_100C), 0.90 V (ff_n40C), 1.00 V (ss_n40C).
  ssd_and2_1 delivers 1.136 / 1.144 V 5 ns into the evaluate, so the margin is 0.24 V (tt) and 0.29 V (ss_100C).
  At ss_n40C the 5-ns ssd level (0.88 V) is below the 1.00 V needed, so the receiver fails there. It then
  draws 13 µA while A sits at 0.90 V.
* Static current with A at the ssd level: −0.02 nA (tt) and 0.06 nA (ss_100C) from VPWR. With A = 0:
  0.34 / 1.37 nA. From V_REF: |I| ≤ 30 pA. So the current is leakage only. With the committed standard-Vt MPI
  it was 0.67 / 4.0 nA at A = 1.10 V, and 7.4 nA at ss_100C after widening MPI to 1.2.
* The sweep behind the choice (`explore.tcl rcv`, n=0, VA = 1.10 V):

| variant | corner | lowest A high (V) | rise @1.10 (ps) | fall @1.10 (ps) | I(VPWR) A=1.10 (nA) | I(VPWR) A=0 (nA) |
|---|---|---|---|---|---|---|
| r0.tt_025C_1v80 | 0.9 | 164 | 842 | 0.67 | 0.24 |
| r0.ss_100C_1v80 | 0.85 | 202 | 840 | 4.01 | 1.31 |
| r0.ss_n40C_1v80 | 1.0 | 240 | 3824 | 0.05 | 0.15 |
| r1.tt_025C_1v80 | 0.9 | 162 | 592 | 1.29 | 0.39 |
| r1.ss_100C_1v80 | 0.85 | 201 | 694 | 7.42 | 1.50 |
| r1.ss_n40C_1v80 | 1.0 | 229 | 1654 | 0.04 | 0.21 |
| r1_L035.tt_025C_1v80 | 0.9 | 171 | 451 | 1.34 | 0.43 |
| r1_L035.ss_100C_1v80 | 0.85 | 212 | 726 | 7.49 | 1.49 |
| r1_L035.ss_n40C_1v80 | 1.0 | 247 | 3822 | 0.12 | 0.22 |
| r1_L025.tt_025C_1v80 | 0.9 | 183 | 579 | 1.30 | 0.57 |
| r1_L025.ss_100C_1v80 | 0.85 | 227 | 678 | 7.53 | 1.51 |
| r1_L025.ss_n40C_1v80 | 1.05 | 291 | 7822 | 0.19 | 0.23 |
| r1_L015.tt_025C_1v80 | 0.9 | 291 | 848 | 1.45 | 0.35 |
| r1_L015.ss_100C_1v80 | 0.8 | 325 | 774 | 7.65 | 1.66 |
| r1_L015.ss_n40C_1v80 | 1.05 | 4317 | 25821 | 0.17 | 0.22 |
| r5.tt_025C_1v80 | 0.9 | 164 | 784 | 0.85 | 0.33 |
| r5.ss_100C_1v80 | 0.85 | 202 | 758 | 5.13 | 1.40 |
| r5.ss_n40C_1v80 | 1.0 | 241 | 3205 | 0.05 | 0.17 |
| r6.tt_025C_1v80 | 0.9 | 163 | 697 | 1.09 | 0.35 |
| r6.ss_100C_1v80 | 0.85 | 201 | 712 | 6.38 | 1.46 |
| r6.ss_n40C_1v80 | 1.0 | 237 | 1655 | 0.05 | 0.18 |
| r7.tt_025C_1v80 | 0.9 | 162 | 867 | 0.01 | 0.34 |
| r7.ss_100C_1v80 | 0.85 | 202 | 839 | 0.14 | 1.37 |
| r7.ss_n40C_1v80 | 1.0 | 231 | 7824 | 0.04 | 0.20 |
| r8.tt_025C_1v80 | 0.9 | 166 | 679 | 1.28 | 0.38 |
| r8.ss_100C_1v80 | 0.85 | 210 | 707 | 7.50 | 1.50 |
| r8.ss_n40C_1v80 | 1.0 | 247 | 2739 | 0.02 | 0.19 |


  Variants: r0 = committed; r1 = MNL 2 fingers + MPI 1.2; r1_Lx = r1 with MP1/MP2 at L x; r5 = MNL 2 fingers
  only; r6 = r5 + MPI 0.84; r7 = r5 + MPI pfet_01v8_hvt 1.2 (= rec); r8 = r1 + MNI 0.65.
  MN1/MN2 are already at 0.65, the widest single finger. MP1/MP2 L barely moves the lowest working level
  (0.80–0.90 V at tt/ss_100C). Only L 0.5 keeps the ss_n40C fall below 4 ns with the standard MPI, so MP1/MP2
  stay at 0.42/0.5. The price of the hvt MPI (r7) is a fall of 7.8 ns at ss_n40C (3.8 ns committed, 1.65 ns with
  r1) and no speed gain at tt/ss_100C.
  If ss_n40C at 100 MHz matters more than standby current, use r1 (MPI pfet_01v8 1.2) instead.

### Reordered inverter (ssd_inv_rs_1 / ssdv_inv_rs_1)

Same bench, with A at the ssd_and2_1 level, delay to 50 % of Y's own level, n=0, rec sizes:

| cell | corner | A high (V) | A->Y fall (ps) | A->Y rise (ps) | I(VPWR) A high (nA) | I(VPWR) A=0 (nA) |
|---|---|---|---|---|---|---|
| ssd_inv_rs_1 | ff_n40C_1v80 | 1.134 | 96 | 972 | 0.00 | 0.39 |
| ssd_inv_rs_1 | ss_100C_1v80 | 1.144 | 217 | 666 | 0.08 | 0.57 |
| ssd_inv_rs_1 | ss_n40C_1v80 | 0.884 | 3452 | 2645 | 0.00 | 0.39 |
| ssd_inv_rs_1 | tt_025C_1v80 | 1.136 | 140 | 830 | 0.00 | 0.47 |
| ssdv_inv_rs_1 | ff_n40C_1v80 | 1.134 | 94 | 723 | 0.03 | 0.36 |
| ssdv_inv_rs_1 | ss_100C_1v80 | 1.144 | 215 | 554 | 1.46 | 0.53 |
| ssdv_inv_rs_1 | ss_n40C_1v80 | 0.884 | 2993 | 2128 | 0.02 | 0.36 |
| ssdv_inv_rs_1 | tt_025C_1v80 | 1.136 | 137 | 649 | 0.23 | 0.43 |


MPI choice (`explore.tcl inv`, ssd_inv_rs_1, MNL 2 fingers, delay to Y = 0.55 V):

| variant | corner | A->Y fall (ps) | A->Y rise (ps) | I(VPWR) A high (nA) | I(VPWR) A=0 (nA) |
|---|---|---|---|---|---|
| std | tt_025C_1v80 | 141 | 356 | 0.85 | 0.46 |
| std | ss_100C_1v80 | 222 | 306 | 4.91 | 0.55 |
| std | ff_100C_1v80 | 93 | 142 | 33.12 | 0.57 |
| std | ss_n40C_1v80 | 1671 | 2446 | 0.01 | 0.37 |
| hvt10 | tt_025C_1v80 | 139 | 852 | 0.00 | 0.46 |
| hvt10 | ss_100C_1v80 | 215 | 707 | 0.08 | 0.55 |
| hvt10 | ff_100C_1v80 | 92 | 215 | 1.88 | 0.57 |
| hvt10 | ss_n40C_1v80 | 1644 | 13923 | 0.00 | 0.38 |
| hvt12 | tt_025C_1v80 | 143 | 803 | 0.00 | 0.47 |
| hvt12 | ss_100C_1v80 | 223 | 641 | 0.08 | 0.57 |
| hvt12 | ff_100C_1v80 | 94 | 207 | 1.54 | 0.60 |
| hvt12 | ss_n40C_1v80 | 1680 | 12771 | 0.00 | 0.39 |


With a standard-Vt MPI and a reduced-swing input, MPI keeps |Vgs| ≈ YC − A ≈ 0.15–0.2 V, which draws
0.85 / 4.9 / 33 nA (tt / ss_100C / ff_100C). The hvt MPI cuts that to 0.00 / 0.08 / 1.9 nA. In exchange the
Y rise goes from 0.36 to 0.80 ns (tt) and from 0.31 to 0.64 ns (ss_100C). In a domino path the rise happens
in precharge, so this is slack.
The ssdv twin keeps pfet_01v8: its body on VPWR already raises |Vt| (0.23 / 1.46 / 12.4 nA), and hvt would
make its rise 1.85 ns (tt).

## 5. Energy per cycle

Bench: 10 ns period (5 ns precharge / 5 ns evaluate), the same vector every cycle, RZ inputs at the cell
type's own level (dom 1.8 V), 5 fF on X. The figure is the energy of the 3rd cycle:
E = −V·∫I dt from VPWR (1.8 V) and, separately, from the V_REF source (n=0: a separate 1.8 V source).
The input and CLK drivers are not included; MPC and MNF load CLK in every cell. rec sizes.
The n=1 rows for ssd/ssdv/rjb are for circuits that do not work (X end of eval ≈ 0), so they are not savings.


At tt_025C, n=0, all-ones: ssd is 54 % of dom and ssdv is 49 %. rjb is 80 %: PRE and YN swing the full 1.8 V, and the keeper fights the pull-down until X rises. The A=0 vector costs 0.1–0.3 fJ (ssd/ssdv), 0.5 fJ (rjb) and
1.1 fJ (dom).
Committed sizes for comparison, tt_025C all-ones: ssd 21.0 fJ and ssdv 18.8 fJ, i.e. the rec sizes cost
+1.1 / +1.2 fJ for CLK→X 775 → 551 ps (ssd) and 1184 → 844 ps (ssdv). rjb with the committed keeper costs
261 fJ and fails.

## 6. Recommended sizes (apply to schematics/*.spice; ssdv_ derive from ssd_ except where noted)

W/L in µm, all L 0.15 unless given. "2 × 0.65" means two parallel 0.65 µm fingers on the same nets, e.g.
XMNL1 and XMNL1_2. Every size is within the layout limits: nFET ≤ 0.65 per finger; pFET ≤ 1.0 in dom/rjb/ssdv
and ≤ 1.2 in ssd. The only new layout items are the second clamp finger in the ssd/ssdv output stages and the
receiver, and the 1.0 µm-long rjb keeper gate.

| cell | device | type | W/L | change | reason (one line, for the header) |
|---|---|---|---|---|---|
| dom_and2_1 | MNA, MNB, MNF | nfet_01v8 | 0.65/0.15 | – | widest single finger; CLK→X 117 ps tt_025C, 145 ps ss_100C (5 fF) |
| dom_and2_1 | MPC | pfet_01v8 | 0.42/0.15 | – | PRE back to 1.80 V well inside the 5 ns precharge at all corners |
| dom_and2_1 | MPK | pfet_01v8_hvt | 0.42/0.15 | – | full-swing inputs win down to 1.30 V at ss_100C (0.50 V margin); PRE holds 500 ns at ff_100C |
| dom_and2_1 | MNO / MPO | nfet / pfet_01v8 | 0.65 / 1.00 | – | drive comparable to sky130_fd_sc_hd__and2_1 |
| rjb_and2_1 | MPC | pfet_01v8 | 0.42/0.15 | – | PRE full 1.80 V in 5 ns at all corners |
| rjb_and2_1 | MPK | pfet_01v8_hvt | 0.42/**1.0** | L 0.15→1.0 | with L 0.15, 1.12 V inputs never beat the keeper (needs 1.25–1.30 V); L 1.0 evaluates from 0.95 V (tt, ss_100C); avoid the hvt L 0.45–0.5 bin |
| rjb_and2_1 | MNA, MNB, MNF | nfet_01v8 | 0.65/0.15 | – | widest single finger; CLK→X 247 ps tt, 322 ps ss_100C |
| rjb_and2_1 | MPI | pfet_01v8 | 0.65/0.15 | – | W 1.0 costs +1.3–1.7 fJ/cycle and changes delay < 3 % (rise set by MNL1) |
| rjb_and2_1 | MNL1 | nfet_01v8 | 0.65/0.15 | – | 2 fingers: +3 fJ/cycle (YN swings full), +2 % delay; not worth it |
| rjb_and2_1 | MNI | nfet_01v8 | 0.42/0.15 | – | X discharges well within the precharge |
| ssd_and2_1 | MNL2 | nfet_01v8 | 0.65/0.15 | – | PRE reaches 1.13 V in 5 ns (tt, ss_100C); a 2nd finger adds only +0.04 V |
| ssd_and2_1 | MPC | pfet_01v8 | 0.42/0.15 | – | W 0.42–1.2 changes the 5-ns PRE by < 0.02 V at tt/ss_100C; the smallest loads CLK least |
| ssd_and2_1 | MPK | pfet_01v8_hvt | 0.42/0.15 | – | source XC, off when X high; evaluation from 0.80 V inputs (0.34 V margin) for any L 0.15–1.0; hold OK |
| ssd_and2_1 | MNA, MNB, MNF | nfet_01v8 | 0.65/0.15 | – | widest single finger; the stack sets the 0.80 V input minimum |
| ssd_and2_1 | MNL1 | nfet_01v8 | **2 × 0.65**/0.15 | 1→2 fingers | output clamp is the rise bottleneck: CLK→X 775→551 ps tt; ss_n40C 5-ns X 0.60→0.88 V; +1.1 fJ/cycle |
| ssd_and2_1 | MPI | pfet_01v8 | **1.0**/0.15 | 0.65→1.0 | |Vgs| is only YC ≈ 1.1 V; W 0.65→1.0 cuts CLK→X(0.5 V) 696→593 ps tt, 680→577 ps ss_100C for +0.5 fJ/cycle (1.2 gives only −20 ps more) |
| ssd_and2_1 | MNI | nfet_01v8 | 0.42/0.15 | – | X low < 0.02 V in every 0-vector |
| ssdv_and2_1 | all | as ssd_and2_1 | as ssd | MNL1 2 × 0.65, MPI 1.0 | same reasons; MPI capped at 1.0 (full plan). Fails at ss_n40C: MPC with body on VPWR gives PRE 0.06 V in 5 ns, 0.77 V even with MPC 1.0 + MNL2 2 fingers |
| ssd_inv_rs_1 | MNL | nfet_01v8 | **2 × 0.65**/0.15 | 1→2 fingers | same output clamp as the AND2: Y reaches 1.14–1.15 V in 5 ns at tt/ss_100C |
| ssd_inv_rs_1 | MPI | **pfet_01v8_hvt** | **1.2**/0.15 | type + W | reduced-swing input leaves |Vgs| ≈ 0.2 V: static 0.85/4.9/33 nA (std) → 0.00/0.08/1.9 nA (tt/ss_100C/ff_100C); Y rise 0.83 ns tt |
| ssd_inv_rs_1 | MNI | nfet_01v8 | 0.42/0.15 | – | Y fall 140 ps tt, 217 ps ss_100C |
| ssdv_inv_rs_1 | MNL | nfet_01v8 | **2 × 0.65**/0.15 | 1→2 fingers | as ssd_inv_rs_1 |
| ssdv_inv_rs_1 | MPI | pfet_01v8 | **1.0**/0.15 | 0.65→1.0 | body on VPWR already limits leakage (0.23/1.46 nA tt/ss_100C); hvt would make the Y rise 1.85 ns |
| ssdv_inv_rs_1 | MNI | nfet_01v8 | 0.42/0.15 | – | as ssd_inv_rs_1 |
| ssd_rcv_1 | MNL | nfet_01v8 | **2 × 0.65**/0.15 | 1→2 fingers | AB rises faster: A↓→X↓ 842→784 ps tt (std MPI), 3.8→3.2 ns ss_n40C |
| ssd_rcv_1 | MPI | **pfet_01v8_hvt** | **1.2**/0.15 | type + W | static VPWR current with A at the ssd level 0.67/4.0 nA → −0.02/0.06 nA (tt/ss_100C); costs 7.8 ns fall at ss_n40C |
| ssd_rcv_1 | MNI | nfet_01v8 | 0.42/0.15 | – | 0.65 gives no gain in the lowest working level (0.85–0.90 V) |
| ssd_rcv_1 | MN1, MN2 | nfet_01v8 | 0.65/0.15 | – | widest single finger; works from A = 0.90 V (tt), 0.85 V (ss_100C), so 0.24/0.29 V margin at the ssd level |
| ssd_rcv_1 | MP1, MP2 | pfet_01v8 | 0.42/0.5 | – | L 0.15–0.35 does not lower the working level; L 0.5 gives the fastest ss_n40C fall |
| ssd_rcv_1 | MNO / MPO | nfet / pfet_01v8 | 0.42 / 0.65 | – | A↑→X↑ 143 ps tt, 173 ps ss_100C (5 fF) |

The keeper request was an hvt keeper with L 0.15..0.5. That range works for ssd/ssdv (0.42/0.15). It does
not work for rjb, which needs L 1.0 (§3.3).

Open points for the lead:
1. Device types. The hvt MPI in ssd_inv_rs_1 and ssd_rcv_1 is a device choice beyond the mission's device
   list, which names hvt only for keepers and headers. With pfet_01v8 1.2 instead, the numbers are r1 in §4
   and "std" in the inverter table.
2. ss_n40C_1v80 is outside the CI corners. ssdv_and2_1 fails there at any size within the limits, and ssd
   works with 0.03 V of margin.
3. Extraction. The sign-off runs on extracted netlists, which will lower the 5-ns levels. The 1.10 V lower
   band edge leaves 15–45 mV against the schematic numbers.
4. Finger modelling. The `explore` grid/cand tables model "2 fingers" as a single w=1.3 device; the rec runs
   use two parallel 0.65 devices. The MPC × MPI width grid (n=0, VIN 1.1 V, tt/ss_100C/ss_n40C) is in
   `build/sizing/explore/grid/`, and the clamp-finger candidates are in `build/sizing/explore/cand/`.

## 7. nfet_01v8_lvt pull-down option (not in this release)

Study: `ssd_and2_1` with its data devices MNA, MNB in nfet_01v8_lvt
(`char/sizing/study/ssd_and2l_1.spice`; `tclsh char/sizing/cells.tcl lvt lvthold`).
Schematic level, n = 0, 1.8 V, 5 fF, 62.5 ps ramps, 10 ns cycle, every vector pair;
"lowest input" = the lowest data-input high at which every vector still evaluates right.

| pull-down (MNA, MNB, MNF) | tt_025C | ss_100C | ff_100C | ss_n40C | CLK->X at 1.05 V inputs, tt / ss_100C |
|---|---|---|---|---|---|
| nfet_01v8 0.65 (ssd_and2_1) | 0.80 V | 0.80 V | 0.85 V | fails | 572 / 574 ps |
| lvt 0.65 (MNF nfet_01v8 0.65) | 0.75 V | 0.75 V | 0.70 V | fails | 499 / 502 ps |
| lvt 0.50 (MNF nfet_01v8 0.50) | 0.75 V | 0.80 V | 0.75 V | fails | 535 / 566 ps |

At n = 1 neither works at any corner (reports/n_sweep.md). The drawn lvt cell (W 0.65,
DRC- and LVS-clean alone) failed the abutment array: Magic writes lvtn 0.18 around an
lvt gate, which brings it 0.055 um from the top cell edge, so a copy flipped across
the VGND rail leaves 0.11 um of lvtn spacing (lvtn.2 needs 0.38); the upper nFET band
cannot move down (diffusion to the VPWR n-well 0.34). A gate that fits (W <= 0.515) buys
0.05 V at tt and ff_100C and nothing at ss_100C. That is too little to ship a cell for:
the lvt option waits for the next release (as the mission plans), with its own row
position for the lvt stack.

## 8. Corner sizes (the kit's corners, -40 .. 125 C)

The clock, levels and sign-off at every corner are `make corners`'s (reports/corners.md);
what is still not met is listed in reports/gaps.md. The device choices below were made with
`char/sizing/corners.tcl` (schematic level, every kit corner, 1.8 V, 5 fF) and
`char/sizing/patchpex.tcl` (the same change applied to the extracted netlists before the
layout was redrawn), then signed off on the redrawn extractions. The figures are quoted in
the schematics' headers, where the sizes live.

| device | was | now | why (measured) |
|---|---|---|---|
| clamps MNL1*, MNL2* (gate V_REF), ssd/ssdv/rjb and the inverters | nfet_01v8 0.65/0.15 | nfet_01v8_lvt 0.51/0.15 | ~0.1 V more swing at every corner (ssd_or3_1 at tt_n40C: X high 1.04 V with nfet_01v8, ssd_or2_1 with lvt 1.14 V); that is what lets the precharge and output pFETs, whose sources sit at the clamp level, switch at ss/sf/fs -40 C. 0.51: the widest lvt nFET in an hd nFET band whose lvtn keeps 0.19 um from the cell edge (tech/template.tcl, `nw::nband_lo_yb`) |
| receiver clamps MNLA/B | nfet_01v8 0.65 | nfet_01v8_lvt 0.515 | A fall -> X fall at ss_n40C 8.2 -> 2.8 ns; at fs_n40C the receiver did not fall at all with nfet_01v8 |
| receiver pair MN1, MN2 | nfet_01v8 0.65 | nfet_01v8_lvt 0.59 | with nfet_01v8 the pair did not flip at fs_n40C (A at 1.0 V, 20 ns); lvt: DC switching point 0.47 .. 0.68 V over the 16 corners |
| keeper MPK, ssd/ssdv | pfet_01v8_hvt 0.42/0.15 | unchanged | L 0.35 lowers the level that evaluates within the phase at fs_n40C by 0.05 V (fa_sum 1.000 -> 0.950 V) but needs a wider XC island than the minimum-pitch strip the generator draws; not drawn yet |
| keeper MPK, rjb | pfet_01v8_hvt 0.42/1.0 | unchanged | L 2.0 lowers it by a further 0.075 V at fs_n40C but does not fit the upper row beside the output stage |

The levels are per family (README, checks/levels.tcl): the rjb cells' switching points
(rjb_fa_sum_1 1.000 V at tt_025C, 1.125 V at fs_n40C) no longer set what the ssd outputs
must reach (ssd_and4_1 0.925 V at tt_025C, the highest of the ssd/ssdv family).
