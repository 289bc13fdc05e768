# No operating point for the core at some codes at -40 C

The opcheck bench runs the core's transient operating point at codes 0, 21, 40, 48 and 63 with search set and clear. At -40 C it failed in 7 of 30 cases: tt at code 63 (both search levels), ss at code 40 (both) and code 63 (search set), ff at code 63 (both) (runs build/signoff/l1_base_tt, l1_base_ss and l1_base_ff, schematic). Every failure is "Transient op failed" after gmin and source stepping.

Keepers on the leakage-only nodes of mixer, tspc2 and wincmp (see the notes on those cells) brought this down to 4 of 30 (runs build/signoff/l1_k1_tt, l1_k1_ss and l1_k1_ff):

| Corner at -40 C | Code | Search |
|-----------------|------|--------|
| tt_0p70v_25c | 0 | set |
| ss_0p665v_125c | 63 | set and clear |
| ff_0p735v_m40c | 63 | set |

At their own temperatures tt and ss pass all ten cases (runs build/signoff/l1_k1_tt25 and l1_k1_ss125).

What we know about the cases left:

- A solution exists. At ss, code 63 with search set, the core converges when it starts from the operating point of the same core with dcc replaced by a resistor (.nodeset, scratch deck not kept in the tree).
- In that solution the only nodes held by leakage alone are in dcc and dutydet. In dcc, pu0 to pu5 sit between the off PMOS gated by a2 and the trim switch, and pd0 to pd5 do the same in the other ring state. In dutydet, tail sits above the off clock device while ck is low. A keeper on each of these in a scratch copy of the netlist closed tt code 0 and ff code 63, but not ss code 63.
- With those dcc and dutydet keepers in place, a 10 GΩ shunt on all 21 internal nodes of bias rescued ss code 63 at both search levels, while the same shunt on any two thirds of them did not, and neither did the full bias shunt without the dcc and dutydet keepers. A shunt on every node of dcc, fineamp, ring, cdac or counter did not rescue it either. We found no bias node held by leakage alone in the converged solution.

The cases that converge and those that fail swap when any of these cells is changed slightly, so the remaining cause is not located yet. The next step is keepers in dcc and dutydet by their owners, then another look at the bias at ss, -40 C.
