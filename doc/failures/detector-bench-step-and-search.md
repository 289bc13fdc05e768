# Detector bench: step limit, cost and the search

The bench finds each window flag's flip from runs with the filter started off its level: the window share at which the flag flips (between two decisions), and where the share settles (Aitken over three cycles), give the delay at which the settled share meets the flip by linear extrapolation with the slope measured on seed_01.

## Runs stop at node ref with a step above 5 ps

The first version stopped with "timestep too small, trouble with node ref" in the first reference edge at a 40 ps limit and ran at 5 ps (runs probe_tt to probe_tt5 under /tmp/runs-detector, tt_0p70v_25c, schematic). With wincmp's flags now loaded (4 fF each), the edge deck of seed_01 was run again at 40, 20, 10 and 5 ps (runs p1/CORNER/e40, e20, e10, e5, schematic):

| Limit | tt_0p70v_25c | ff_0p735v_m40c |
|---|---|---|
| 40 ps | stop at 0.128 ns, node ref | stop at 0.112 ns, node vdd |
| 20 ps | stop at 0.13 ns, node ref | stop at 0.114 ns, node ref |
| 10 ps | stop at 0.125 ns, node ref | stop at 0.125 ns, node ref |
| 5 ps | runs through, 6.0 CPU s a cycle | stop at 0.1325 ns, node ref |
| 3 ps | not run | runs through, 10.8 CPU s a cycle |

At ss_0p665v_125c the 5 ps limit runs through at 6.0 CPU s a cycle (run p1/ss_0p665v_125c/e5). The replica deck (refbuf, the counter's output stage, mixer and filter, no wincmp) also stopped at 5 ps at ff (run env_ff_0p735v_m40c), so the flag load did not remove this stop.

The stop reproduces with refbuf alone behind 200 ohm at ff, -40 °C with only {cwire} on its nets (runs under p2): it stops at a 40 ps limit with trapezoidal, gear and first-order gear integration and with cshunt of 0.01 or 0.1 fF, and runs through at 10, 5 and 2 ps. With 2 fF on refbuf's output it runs through at 40 ps; 0.5 and 1 fF move the stop to the next reference edge. In the bench, refbuf's output carries the mixer's gates and still stops, so the open cause lies in a node of refbuf or the mixer with almost no capacitance to ground, as in wincmp's flags. Those cells are not the bench's, so the bench keeps the short limits: a run that stops is run again at 3 ps and then 2 ps, and a limit that has stopped three runs is not tried again (at typical one run in about thirty stopped at 5 ps, run tt_e).

## Cost

An edge run costs about 3.7 CPU s before its first cycle and 5 CPU s a cycle at 5 ps (runs p1/tt_0p70v_25c/e5c2 and e5). The replica deck costs 0.4 CPU s a cycle. Most of a cycle is the cdac (336 of the deck's 780 transistors), fineamp and wincmp, which the deck needs as the fineamp's load and the flags' source. One run of four cycles for each of the 48 seeds, duties and edges is already about 1,100 CPU s at typical, so the bench cannot meet 8 CPU minutes a corner at a 5 ps limit, and at ff (3 ps) about twice that.

## The seeds differ far more than assumed

The first one-run version aimed every seed's run 15 to 20 ps inside the mean edge so far with a few millivolts of start offset (runs tt_b and tt_c, typical). seed_02 and seed_03 needed four and five runs: at one delay the settled window share differs between seeds by up to 0.13 (seed_03 at 0.896 ns settles near 0.56, seed_01 at 0.80 ns near 0.43, 45 % duty), and the flip share of fine_lo by 0.07 (0.35 to 0.37 for seed_02, 0.41 to 0.42 for seed_01). Together that is about 0.25 ns of delay, so a run aimed from the other seeds often settled on the wrong side of its own flip and the flag never flipped.

Each seed's first run now starts far outside the low edge (30 mV, eight cycles) 50 ps inside the mean edge, and its high edge is aimed from the mean high edge shifted as its low edge was. In run tt_d the repeated runs kept the same delay and start when the flag had not flipped (seed_02, fine_hi at 45 %, five identical runs), because the aim rested on the other seeds' flip share. Repeated runs now start just outside what is known of the flip share and settle past it (0.06 past a one-sided bound), so each one either brackets the flip or moves the bound.

## The flip share is not the design's

fine_lo flips near a sampled window share of 0.42 and fine_hi near 0.69 for seed_01 at typical (runs tt_b to tt_d), where the comparators trip at 0.37 and 0.63 with static inputs. The bench uses the flip share each run observes.

## The start offset is mostly lost in the first cycle

Run tt_e (typical) gave no figure: fine_lo of seed_03 at 45 % was not pinned in five runs, flip share between 0.4247 and 0.4641. The repeated runs were meant to start just below 0.4247, but each started from vfilt about 4 mV above its settled level and the window share had already reached 0.464 to 0.466 at the first sampled cycle, inside the bracket, so every run read the same decisions. Across the runs of tt_e, vfilt loses about 3.5 mV in the first cycle beyond its settling (seed_03's first run: started 28 mV above its level, 11.5 mV of share equivalent left at cycle 1; its second: started 4.2 mV above, 0.4 mV left). The aim takes the start offset at its face value, which holds for the large first-run offsets and fails for the small offsets of repeated runs.

The fix not yet made is to aim the share at the first sampled cycle rather than the start level, with the offset that reaches it fitted from the bench's own runs (start offset against share offset at cycle 1). Until then the bench gives no figure at any corner. ss_0p665v_125c and ff_0p735v_m40c were not run with this version.

The bench is not in the signoff configuration yet, since it gives no figure and its cost is past what CI can carry, so row lock_phase stays on the pending list.

## Outcome

The search and its priors are gone. The bench now composes each seed's edges from three short parts
of the chain and runs the whole chain only on the worst composed seed, with clocks whose pwl corners
are dense only through the edges (failure note on the composed detector bench).
