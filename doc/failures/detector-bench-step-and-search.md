# Detector bench: step limit, cost and the first search

The bench finds each window flag's flip from short runs with the filter started off its level: the window share at which the flag flips, and where the share settles (Aitken over three cycles), are mapped to the delay at which the settled share meets the flip.

## Runs stop at node ref with a step above 5 ps

With a 40 ps step limit every run stopped with "timestep too small, trouble with node ref" in the first reference edge (runs probe_tt and probe_tt4 under /tmp/runs-detector, tt_0p70v_25c, schematic). Two inverters on a 40 ps ramp stop alone, with trapezoidal or gear integration, xmu 0.4, tighter tolerances, the sparse solver, 0 to 2 kohm of source resistance, 5 or 20 fF on ref and a smooth tanh edge. A 2 fF load on the second inverter's output runs through. Dense pwl corners through each edge avoid the stop, but ngspice then steps at a tenth of the corner spacing and a cycle cost 7 CPU s. A 5 ps limit runs through at typical, at 4.6 CPU s a cycle of the whole deck (run probe_tt5). The bench now runs at 5 ps and again at 3 and 2 ps after a stop.

## Cost

At 4.6 CPU s a cycle, 12 seeds at two duties and two edges need about 1,000 CPU s a corner with two runs of four cycles an edge, against the 8 CPU minutes aimed at. Not solved.

## The flip share is not the design's

In the first search (run tt_try1, seed_01, typical) fine_lo flipped at a sampled window share near 0.42 and fine_hi near 0.70 (cycle-average ring share 0.43 and 0.70), where the comparators trip at 0.368 and 0.637 with static inputs. The share sampled at the reference edge is not what the comparators see, so the bench maps the flip share it observes, not 0.37 and 0.63. The high edge lies where the fine share flattens towards its top, so the settled share's slope there is small.

## Search not yet converging

Aimed from the design's priors (edges 0.26 ns either side of a centre 0.1 ns from quadrature), the search at typical crept towards the low edge in 0.01 to 0.04 ns steps and gave up after six runs (run tt_try3: fine_lo of seed_01 at 45 % not pinned, last delay 0.675 ns, flip share above 0.320). The aim after a one-sided bound was changed to step past the highest settled share; that version was not run. The bench has given no figure at any corner.
