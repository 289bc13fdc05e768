# Model fit: block transients aborted with a larger time step

To save CPU time the fit decks were tried with a larger maximum step. The detector deck (reference behind 200 Ω, 40 ps edges) stopped with "timestep too small" at the reference node with a 10 ps maximum step, and the ring deck stopped at a ring stage with a 4 ps maximum step (typical, 25 °C, schematic, scratch runs of bench model). At -40 °C the ring deck also stopped at 2 ps, at the input of the ring fed with the least current.

Fix: the detector deck keeps a 2 ps maximum step and the ring and duty decks 1 ps. The ring deck runs 3 ns and measures from 0.9 ns, which gave the same frequencies within 0.1 % as a 5 ns run.
