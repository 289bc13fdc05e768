# wincmp: 4-fin precharge on the old clock buffer

Raising the precharge devices M17, M18, M43 and M44 from 1 to 4 fins closed the cold operating point (see the note on the core's operating point at cold), but the CI run of that change failed at the fast corner in two places (schematic):

- bench loop: the open-loop probe at code 48 stopped 132 ps into the run with "timestep too small" at node ref;
- bench model: the cdac-current operating point at code 36, -40 °C, failed (node xcdac.code0_b).

The internal clock of wincmp (clk, buffered from ref by M3 to M6) now drives 20 precharge fins where it drove 8, with the same 3-fin and 2-fin inverter, so its edges slowed by about a factor of two. Copies of the two failing decks with the CI run's netlists reproduced both failures, and both passed with M5 and M6 at 6 and 4 fins (and with the precharge devices at 2 fins). We did not find why the slower clock stops ngspice at ref, one stage before it.

With M5 and M6 at 6 and 4 fins the clock edges are as before, and the cold operating point stays closed: bench opcheck at -40 °C gave 0 failures of 30 (make opcheck, schematic). The loop bench at ff then stopped at node ref in another open-loop run, which the note on the loop bench's reference node follows up.

Outcome: both wincmp changes were taken back, because the loop bench at ff ran to the end in CI with wincmp as drawn before them. They come back once the loop bench's integration holds at every corner.

## Third attempt: gear, then a capacitor on ref_n

With wincmp's p and q precharge at 4 fins and M5 and M6 at 6 and 4 fins, bench opcheck at -40 °C passed 30 of 30 again (scratch runs opcheck_w and opcheck_w2, schematic). The loop bench at ff was then run twice more (scratch runs, schematic):

- with gear in place of trap: the probe at code 16 stopped 0.215 ns into the run with "timestep too small" at node ref (run loop_gear), so gear does not cure it;
- with trap and 0.5 fF from ref_n to vss in wincmp: the probe at code 16 ran to the end, but the probe at code 48 stopped 0.137 ns into the run, again at node ref (run loop_w2).

In copies of the failing code-16 deck, 0.3 or 1 fF at ref_n alone carried it to the end, while 1 fF at the refbuf output a did not. In the code-48 deck no node grew from step to step before the stop, so its cause is not the one at ref_n. Bench loop at ff with wincmp as drawn also stops at any step above 2.4 ps (the note on the loop bench's step), a third sign that the core at ff, -40 °C sits at the edge of what ngspice integrates.

Outcome: the change stays out of the cell, and review case L1 stays open at ss, code 63.

## Outcome after the flag-output load

With 4 fF on each flag output, the stop at ref no longer follows this change, and the 4-fin p and q precharge on the 6/4-fin clock inverter is in the cell (failure note on wincmp's flag outputs).
