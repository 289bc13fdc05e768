# wincmp's flag outputs stopped trapezoidal runs at ff, -40 °C

Every stop of this kind (review case M6, the loop bench's probes at node ref, the window scan at 57.17 ns) came at the same event. A comparator decides slowly, so set or reset climbs through mid-rail over some 20 ps, the set-reset latch flips against it, and the output inverter M31/M32 (or M57/M58) swings fine_hi while its input state_n_hi is still halfway. In the scan deck state_hi undershot to -52 mV and fine_hi to -12 mV just before the step that diverged, with every node in wincmp going to several volts in that step. Node ref is only where ngspice reported it: it holds at vdd throughout.

In the whole core the same flip comes in the first 0.2 ns of a run. ngspice's operating point leaves both set-reset latches at their metastable point (state_hi = state_n_hi = 0.362 V, fine_hi = fine_lo = 0.42 V at ff, -40 °C), and the first decision after ref rises resets them with a slow reset edge. How slow depends on the fine current, so the stop moved with the code (0.195 ns at code 16, 0.161 ns at code 29) and came or not with the start level.

Cause: fine_hi and fine_lo had almost no capacitance. The kit's transistor cards give drains no junction capacitance (cfd = 0 and no junction section), so the output node carried only the overlap and channel charge of M31/M32, nearly all of it to its own input, and in the core nothing else at all, since the flags leave the core unloaded. With a slowly moving input the inverter sits at high gain, and ngspice's trapezoidal and second-order gear steps could not follow that node. First-order gear damps it, which is why the window scan runs with it.

## How it was found

Single decks proved nothing: any change to the short scan deck, even 1 fF on clk, let that one deck through. So each candidate was run over two families of decks, and a cure had to clear both:

- scan family: the window scan deck of run bands (ff, -40 °C) cut to its 14th and 15th decisions, trapezoidal, with the 15th level stepped over 16 values from 57.976 to 58.426 mV (each deck 12 s);
- core family: the loop bench's open-loop deck (search set, ratio 32) at codes 16 to 32 from both first levels (73.5 and 102.9 mV), run for 0.5 ns, past every stop seen (34 decks).

| wincmp in the deck | scan family, stopped | core family, stopped |
|---|---|---|
| as drawn before | 8 of 16 | 8 of 34, at 0.161 to 0.195 ns |
| 1 fF on state_hi, state_n_hi and the lo pair | 1 of 16 | not run |
| 3 fF on the same nodes | 2 of 16 | not run |
| 1 fF on fine_hi and fine_lo | 2 of 16 | not run |
| 1 fF on each NOR's inner node | 3 of 16 | not run |
| 1 fF on the state, inner and flag nodes together | 16 of 16, 20 ps in | not run |
| 3 fF on fine_hi and fine_lo | 0 of 16 | 1 of 34, no operating point (code 20, 102.9 mV) |
| 4 fF times cscale on fine_hi and fine_lo | 0 of 16 | 1 of 34, the same operating point |
| the same, with p and q precharge at 4 fins and the clock inverter M5/M6 at 6/4 fins | 0 of 16 | 0 of 34 |

A capacitor on the latch nodes slows the flip without removing it, and with the flags still bare it made matters worse. Only load on the flag outputs cleared the transient stops. The one deck that then failed lost its operating point before the run started: gmin and source stepping failed and the transient operating point stopped at its first point. That is the failure of review case L1 (the latch half set through the 1-fin p and q precharge on ngspice's gmin path), and the 4-fin precharge on the stronger clock inverter, held back until now because it exposed the stop at ref, clears it.

## Fix

fine_hi and fine_lo each carry 4 fF times cscale (C27, C28), standing for the controller's input and its route. The p and q precharge devices (M17, M18, M43, M44) are 4 fins and the clock inverter M5/M6 is 6/4 fins, so clk keeps its edges. All decks are scratch copies of runs bands and opcheck_ff (ff, -40 °C, schematic).

Checks on the cell as drawn now (schematic, ff):

| Run | Result |
|---|---|
| bench opcheck at -40 °C (run opcheck_ff) | 0 failures of 10, code 63 with search clear included |
| the loop bench's open-loop band runs (9 ns, trapezoidal) at codes 16 to 32 from 73.5 and 102.9 mV, by a scratch script calling its open_loop (runs open_ff_0.10 and open_ff_0.14) | 34 of 34 to the end, 62 to 85 CPU s each, centres 6.2955 to 8.2567 GHz |
| bench loop (run loop_ff) | locked, both settling runs settled (38.1 and 25.1 ns at code 30), every row met, spur_250 -30.3 dBc |
| bench bands (run bands_fix) | edges 0.3625 and 0.6374 at -40 °C and 0.3575 and 0.6424 at 125 °C, as before the change (run bands) |

The whole window scan deck of run bands_fix, set back to trapezoidal integration, also ran to the end (74.6 ns, scratch copy), where the same deck on the cell as drawn before stopped at 57.169 ns (scratch copy of run bands).

On the cell as drawn before, code 24 from 73.5 mV, the run of review case M6, ran to the end too (scratch run open_base), so on this tree the case shows only in the wider families above.
