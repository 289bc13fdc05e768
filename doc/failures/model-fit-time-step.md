# Model fit: block transients aborted with a larger time step

To save CPU time the fit decks were tried with a larger maximum step. The detector deck (reference behind 200 Ω, 40 ps edges) stopped with "timestep too small" at the reference node with a 10 ps maximum step, and the ring deck stopped at a ring stage with a 4 ps maximum step (typical, 25 °C, schematic, scratch runs of bench model). At -40 °C the ring deck also stopped at 2 ps, at the input of the ring fed with the least current.

Fix: the detector deck keeps a 2 ps maximum step and the ring and duty decks 1 ps. The ring deck runs 3 ns and measures from 0.9 ns, which gave the same frequencies within 0.1 % as a 5 ns run.

A 5 ps step was tried again for the detector deck. It gave the levels of the 2 ps run within 0.1 mV and the same poles at typical, 25 °C and at the slow corner at -40, 25 and 125 °C, at about half the CPU time, but it stopped with "timestep too small" at node ref0 at the fast corner at -40 °C (at the first reference edge, with trap and with gear, and at 4 ps too) and at 125 °C with trap (scratch runs of the detector deck). The deck keeps 2 ps.

A 3 ps step ran through at the fast corner at all three temperatures and gave the levels of the 2 ps run within 0.015 mV (scratch runs of the detector deck). The deck now runs at 5 ps, then at 3 ps where 5 ps stops, and at 2 ps where 3 ps stops. At typical and slow 5 ps gave the levels within 0.05 mV and the poles within 0.01 %.
