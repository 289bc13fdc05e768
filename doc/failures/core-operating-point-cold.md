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

## Cause at ss, code 63: the window comparator sets on the way down

The opcheck bench still fails at ss, -40 C, code 63 with search set and clear (run build/signoff/h11_ss, op_failures = 2, schematic). ngspice does not solve the core by plain Newton iteration in any case we traced (ss at -40 C at codes 0 and 63, tt at 25 C at code 0). The compiled BSIM-CMG model has no limiting of the voltage step between iterations, so a forced current into a diode stack (the cdac into the ring's input diode on ictl, for example) sends the first iterates to NaN. The ring alone with 200 uA into ictl shows the same, and then converges in dynamic gmin stepping. Every operating point of the core therefore comes from dynamic gmin stepping, which puts a conductance g from every node to ground and lowers it from 1e-3 S to zero. In the failing cases true gmin stepping and source stepping, which follow it, fail within their first steps.

With `set ngdebug` the stepping at ss, -40 C, code 63 stalls at g = 5.924e-7 S, with steps of a few parts in 1e5 that converge and fail in turn. That is a fold: the branch it has followed ends there. Solving the core with that g as gshunt shows the branch:

| Node | Operating point | g = 6e-7 S, wincmp as now | g = 6e-7 S, 4-fin p and q precharge |
|---|---|---|---|
| vbp_raw | 0.388 | 0.389 | 0.389 |
| vbp | 0.388 | 0.207 | 0.207 |
| itail | 0.349 | 0.451 | 0.451 |
| wa, wb | 0.221 | 0.346 | 0.346 |
| wincmp p_hi, q_hi | 0.620, 0.584 | 0.165, 0.051 | 0.527, 0.360 |
| wincmp outa_hi, outb_hi | 0.665, 0.665 | 0.379, 0.614 | 0.652, 0.636 |

vbp reaches the diode only through R3 (368 kOhm at ss), so along the stepping it sits far below vbp_raw. The cdac and its tail copy then run several times their current, and so do wa and wb. With ref low wincmp is in precharge, but its inputs conduct all the time. The input current pulls p and q down through the 12-fin cascodes against the 1-fin precharge devices M17 and M18 (M43 and M44 on the low side), and the cross-coupled pair half-sets. As g falls, vbp rises and the input current drops, and the half-set branch ends in the fold before the precharged state is reached. At the operating point itself the precharge is clean, so the solution is unique. The fault lies in the path. Code 63 gives the largest tail current, and ss at -40 C the weakest 1-fin PMOS, which is why only this case folds. The probes below use scratch decks that copy the opcheck decks (build/scratch/h11/op). They give exactly the opcheck result for the cells as they stand (ss at -40 C fails at code 63 with search set and clear, every other case passes).

| Variant (scratch, schematic) | ss -40 C | tt -40 C | ff -40 C | tt 25 C | ss 125 C |
|---|---|---|---|---|---|
| cells as now | 8/10, code 63 fails | 10/10 | 10/10 | 10/10 | 10/10 |
| wincmp M17, M18, M43, M44 at 4 fins | 10/10 | 10/10 | 10/10 | 10/10 | 10/10 |
| wincmp cascodes gated by clk | 9/10, code 0 search clear fails | 10/10 | 10/10 | | |
| bias R3 at 32k (diagnosis only) | code 63: 2/2 | | | | |
| bias R3 at 100k (diagnosis only) | code 63: 0/2 | | | | |

The fix belongs in wincmp, a cell the bias does not own: its precharge must hold p and q well above the latch's threshold for any input current that the bias and cdac can deliver, not only for the current at lock. Four fins on M17, M18, M43 and M44 do this. With them outa and outb stay within 60 mV of each other from g = 1e-5 S down (as now they part by up to 0.24 V), and the stepping reaches the end with 7 retries. Two fins also pass all 50 cases, but at g = 6e-7 S the latch still half-sets the other way (outb_hi at 0.30 V), so two fins pass with little margin. Gating the cascodes by clk also removes the fold, but it brings back the kickback on wa and wb that the cell was built to avoid (see the note on wincmp kickback), and it moved the failure to code 0.

The bias is left as it is. Only an R3 near 32k keeps vbp close enough to vbp_raw along the stepping. With the filter pole kept near 100 kHz that takes 50 pF, and the 30 uA of the bias_fast path would need about 0.5 us to slew it, more than the 80 reference cycles (320 ns) allowed for the bias at start-up (an estimate, not simulated). A diode clamp from vbp_raw to vbp cannot be sized for every corner, as single devices with gate and drain tied show (scratch DC runs, schematic):

| Device, per fin | Current at 0.15 V, ss -40 C | Conductance at zero offset, ff 125 C |
|---|---|---|
| nmos_slvt | 35 nA | 0.58 uS |
| nmos_lvt | 1.8 nA | 0.10 uS |
| nmos_rvt | 0.07 nA | 0.014 uS |

Holding the 0.5 uA that R3 carried at the fold within 0.15 V takes 14 slvt fins or 280 lvt fins, which add 8 or 28 uS at ff, 125 C. That is two to eight times 1/R3 (3.7 uS there), so the filter would lose most of its resistance at the fast corner.

The window bench deck (benches/cells/wincmp.sp) run by hand on a scratch copy of the cells with four-fin M17, M18, M43 and M44 gives (schematic):

| Corner | x_lo | x_hi | delay_lo_ps | delay_hi_ps | power_uw |
|---|---|---|---|---|---|
| tt 25 C, as now | 0.3746 | 0.6394 | 326.1 | 318.5 | 5.114 |
| tt 25 C, 4 fins | 0.3672 | 0.6394 | 351.2 | 355.7 | 5.241 |
| ss -40 C, as now | 0.3743 | 0.6409 | 298.4 | 297.3 | 4.208 |
| ss -40 C, 4 fins | 0.3664 | 0.6409 | 382.1 | 327.8 | 4.308 |

x_lo moves by exactly one step of the bench's vfilt ramp (1.1 mV, one reference cycle), and the decision takes up to 84 ps longer of the 2 ns it has. Each run took about 470 to 500 CPU seconds.

The wincmp change is not in the cell: with it the loop bench's open-loop runs at ff stopped at node ref (see the notes on wincmp's precharge clock and on the loop bench's reference node), so the case stays open on the pending list.
