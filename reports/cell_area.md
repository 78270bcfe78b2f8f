# Cell area before and after the domino generator

Width in sites of 0.46 um (cells are 5.44 um high); area in um2; the ratio is to
sky130_fd_sc_hd__and2_1 (2.30 x 2.72 = 6.26 um2).  *Before*: the committed LEFs of
the hand-drawn cells (git HEAD before this change); *after*: the layouts drawn now
(`make lefs`).  Generated: the cell file calls `nw::domino` (tech/domino.tcl);
hand: drawn by its own script through the template procs (full-adder halves, the
clock delay, the inverters, the V_REF generators).

| cell | drawn by | sites before | sites after | area before | area after | x hd and2_1 after |
|---|---|---|---|---|---|---|
| dom_and2_1 | generator | 7 | 7 | 17.5 | 17.5 | 2.8 |
| dom_ao21_1 | generator | new | 7 | - | 17.5 | 2.8 |
| dom_fa_carry_1 | hand | 7 | 8 | 17.5 | 20.0 | 3.2 |
| dom_fa_sum_1 | hand | 8 | 9 | 20.0 | 22.5 | 3.6 |
| rjb_and2_1 | generator | 7 | 7 | 17.5 | 17.5 | 2.8 |
| rjb_fa_carry_1 | hand | 7 | 8 | 17.5 | 20.0 | 3.2 |
| rjb_fa_sum_1 | hand | 8 | 9 | 20.0 | 22.5 | 3.6 |
| ssd_and2_1 | generator | 17 | 16 | 42.5 | 40.0 | 6.4 |
| ssd_and2_2 | generator | 18 | 18 | 45.0 | 45.0 | 7.2 |
| ssd_and2l_1 | generator | new | 16 | - | 40.0 | 6.4 |
| ssd_and3_1 | generator | 17 | 16 | 42.5 | 40.0 | 6.4 |
| ssd_and4_1 | generator | new | 16 | - | 40.0 | 6.4 |
| ssd_ao21_1 | generator | new | 16 | - | 40.0 | 6.4 |
| ssd_clkdly_1 | hand | 8 | 8 | 20.0 | 20.0 | 3.2 |
| ssd_fa_carry_1 | hand | 17 | 17 | 42.5 | 42.5 | 6.8 |
| ssd_fa_sum_1 | hand | 17 | 17 | 42.5 | 42.5 | 6.8 |
| ssd_inv_rs_1 | hand | 11 | 11 | 27.5 | 27.5 | 4.4 |
| ssd_or2_1 | generator | 17 | 16 | 42.5 | 40.0 | 6.4 |
| ssd_or2_2 | generator | new | 18 | - | 45.0 | 7.2 |
| ssd_or2l_1 | generator | new | 16 | - | 40.0 | 6.4 |
| ssd_or3_1 | generator | new | 16 | - | 40.0 | 6.4 |
| ssd_vref_n0 | hand | 12 | 12 | 30.0 | 30.0 | 4.8 |
| ssd_vref_n1 | hand | 14 | 14 | 35.0 | 35.0 | 5.6 |
| ssdv_and2_1 | generator | 7 | 7 | 17.5 | 17.5 | 2.8 |
| ssdv_and2_2 | hand | 8 | 9 | 20.0 | 22.5 | 3.6 |
| ssdv_and3_1 | generator | 8 | 8 | 20.0 | 20.0 | 3.2 |
| ssdv_ao21_1 | generator | new | 8 | - | 20.0 | 3.2 |
| ssdv_fa_carry_1 | hand | 9 | 9 | 22.5 | 22.5 | 3.6 |
| ssdv_fa_sum_1 | hand | 9 | 9 | 22.5 | 22.5 | 3.6 |
| ssdv_inv_rs_1 | hand | 4 | 4 | 10.0 | 10.0 | 1.6 |
| ssdv_or2_1 | generator | 8 | 8 | 20.0 | 20.0 | 3.2 |

Cells that existed before: 613.1 um2 before, 618.1 um2 after (+0.8 %).

Only the library's domino cells (dom_, rjb_, ssd_, ssdv_) and the ssd_ support
cells are listed; the receivers (ssd_rcv_*) and the power-gating cells are
drawn by their own owners.

Why some hand cells grew by one site (all for the abutment rules of tech/template.tcl):

- dom_fa_carry_1, dom_fa_sum_1: a poly contact at the right side (MPK's
  gate) sat 0.18 / 0.155 from the edge with its NPC; rule npc_side wants the
  contact 0.37 in (NPC 0.27 from the edge).
- rjb_fa_carry_1, rjb_fa_sum_1: the same NPC rule for the contacts at the
  sides, and V_REF taken out of the rail band (rule rail_band) onto li1 at the
  right edge; in the old width the CI pin then has no router access point.
- ssdv_and2_2: V_REF left the rail band (rule rail_band: its met2/via1 stays
  0.38 from the rail), its contact moved beside the clamp at the right edge.

The generator never costs area against the hand layouts it replaced: the
ssd_ and2/and3/or2 drop from 17 to 16 sites (the clamp island's tap as a bar
below the p-diffusion instead of at its side), the others keep their width.

