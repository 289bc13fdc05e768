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

The cases that converge and those that fail swap when any of these cells is changed slightly.

## Keepers in dcc and dutydet

In dutydet, a 1-fin PMOS from vdd to tail, gated by ck (Mkt), holds tail at vdd while ck is low. p1 and p2 are precharged to vdd then, so the input pair carries no current and the keeper never fights a driver.

In dcc, each bit gets a 1-fin inverter that makes its complement (dcc0_b to dcc5_b) and two 1-fin keepers driven by it. Mku0 to Mku5 hold pu0 to pu5 at vdd while their pull-up leg is off (dcc bit high), and Mkd0 to Mkd5 hold pd0 to pd5 at vss while their pull-down leg is off (dcc bit low). These are the levels Mu and Md already leave on those nodes, so the keepers never switch while the ring runs and never reach x. The nodes of a leg that is on are left alone. They hang on x through their trim switch, and holding them hard moves the duty, as the first attempt showed:

| Keepers on pu and pd | duty_code0 | duty_code32 | duty_code63 | step_max_pct | i_dcc_ua | Run |
|---|---|---|---|---|---|---|
| none | 40.242 | 49.992 | 61.134 | 0.320 | 580.9 | build/signoff/l1b_dcc_before |
| gated by a2, to vss on pu and vdd on pd | 40.274 | 50.382 | 59.379 | 1.942 | 612.3 | build/signoff/l1b_a2_dcc_after |
| gated by the bit complement, as now | 40.126 | 50.002 | 61.243 | 0.323 | 581.4 | build/signoff/l1b_dcc_after |

These are from the duty testbench of dcc, driver and dutydet at tt, 25 C (schematic). With the keepers as now, the duty moves by at most 0.12 % at the ends of the code range and by 0.01 % at code 32, and code 32 stays the one nearest 50 %.

The a2-gated keepers pull every enabled leg node to the opposite rail in its off phase. Each enabled leg then also drives x weakly the other way, which gives a step of 1.9 % between codes 31 and 32 and costs 31 uA.

Result (schematic). With these keepers the opcheck bench at -40 C fails in 2 of 30 cases, ss_0p665v_125c at code 63 with search set and clear, and passes every case at tt and ff (runs build/signoff/l1b_tt, l1b_ss and l1b_ff). The a2-gated keepers gave the same result (runs build/signoff/l1b_a2_tt, l1b_a2_ss and l1b_a2_ff). The duty detector is unchanged: flip_error_max_pct is 0.893 at tt (dutydet bench, run build/signoff/l1b_dutydet_tt). These runs used the bias as it stood in the tree at the time, with M30 on core_p1, which is off while en is high.

## What is left at ss, code 63

In the solution reached with a .nodeset on vbp at ss, code 63, search set, the only nodes without a device in strong inversion around them are pu0 to pu4 (the legs that are on at the dcc code of the bench). They are held through their trim switch in weak inversion, about 30 mV above x. We think the fault is in the Newton path through the bias and the cdac rather than in a node without a DC path:

- A .nodeset on vbp alone at its solved level (0.388 V) makes code 63 converge with search set and clear. So does one at 0.2 V, but not at 0.5 V or at vdd.
- A .nodeset on every node of the bias, on the internal nodes of the cdac, or on every node outside the bias also converges, but one on the ring, the divider, the output path, the detector, the fineamp, ictl and itail, or the top-level nets without vbp does not.
- Bias, cdac, fineamp and ring on their own converge at this corner and code with both search levels.
- The 10 GΩ shunt on the 21 internal nodes of the bias no longer rescues the case with the bias as it now stands.

These probes used the cells as now in scratch decks that are not kept in the tree. The next step is in the bias, where Newton has to find vbp at code 63 with the whole cdac on it.
