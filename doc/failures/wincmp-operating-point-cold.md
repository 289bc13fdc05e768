# wincmp NOR latch nodes with no DC path at -40 C

Each of the two set-reset latches in wincmp is a pair of NOR gates, and each NOR has a node between its two PMOS (nor_a_hi, nor_b_hi, nor_a_lo, nor_b_lo). While reset (or set) is high, the PMOS it drives is off, and the other PMOS is off too because the latch output it sees is high. The node between them then has only subthreshold leakage around it. This is the state after every ref edge that resolves the comparator, so it is a held state of the cell, not a transient one. It was found while looking for the nodes behind the core's failed operating points at -40 C (opcheck bench, runs build/signoff/l1_base_tt, l1_base_ss and l1_base_ff, schematic).

Fix: a 1-fin lvt NMOS from each of these nodes to vss, gated by the same reset or set input as the PMOS next to vdd (M59 to M62). While that input is high the NOR output is already held low by its NMOS, so the keeper holds the node at the level the output has and never fights a driver. This is the keeper the counter uses on its NOR stacks.

The window still trips at x = 0.375 and 0.639 at typical (wincmp bench, run build/signoff/l1_wincmp, schematic).
