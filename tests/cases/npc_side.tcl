# dom_and2_1: a poly contact (with its poly pad) 0.30 um from the left edge,
# so its NPC comes within 0.115 um of the edge (npc_side asks 0.27: an hd
# neighbour's NPC may reach its own edge).  The template check must fail.
proc damage {} {
    add poly 0.165 3.135 0.435 3.465
    add polycont 0.215 3.215 0.385 3.385
    add locali 0.215 3.135 0.385 3.465
}
