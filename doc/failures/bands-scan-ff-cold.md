# Window scan at ff, -40 °C: a stop that only first-order integration runs through

In the CI run of 050ec17, bench bands at ff_0p735v_m40c, -40 °C stopped in its window edge scan with "timestep too small, trouble with node ref" 57.17 ns in, so that corner and temperature had no band figures. The stop came in the scan's fifteenth decision, at a replica share of 0.64, about 0.003 from the high edge: the high latch's output outa_hi sat near 0.28 V for some 100 ps while it resolved, set_hi rose through mid-rail, and the stop came as state_hi and fine_hi (which undershot to -52 mV) went through the set-reset latch's flip.

Scratch decks (the run's own scan deck stopped at 59 ns, ff, -40 °C, schematic; the decks are not kept) all stopped at 57.170 to 57.173 ns:

| Change to the deck | Result |
|---|---|
| none (trapezoidal) | stop at 57.170 ns |
| gear (second order) | stop at 57.170 ns |
| 1 fF on ref instead of the 0.15 fF wire load | stop at 57.173 ns |
| gmin 1e-10 | stop at 57.173 ns |
| abstol 1e-10, chgtol 1e-15 | stop at 57.170 ns |
| vntol 1e-5, abstol 1e-11 | stop at 57.173 ns |
| reltol 1e-4 | stop 5 ps in |
| itl4 100, trapezoidal or gear | stop at 57.170 ns |
| gear with maxord 1 (backward Euler) | ran to the end |

ref itself holds at vdd through the stop and carries only the gate of wincmp's clock inverter, so "node ref" is where ngspice's convergence test first failed rather than the node that moved. The stop does not move with ref's load, tolerances or Newton iterations, only with the integration's order; its cause inside the device model is not found.

Fix: the scan deck integrates with first-order gear. The scan reads only the sign of each decision 1.5 ns after it, not a waveform. At ff, 125 °C, where trapezoidal integration had run, the edges came out the same to four places: 0.3575 and 0.6424 with either (run bands ff_steps with backward Euler against the CI run of 050ec17). At ff, -40 °C the scan now runs through with edges 0.3625 and 0.6374 (run bands ff_steps, schematic).

The same stop is review case M6 (a whole-core run at ff, -40 °C that stops at node ref or not, depending on its start level). First-order integration was not a cure there, because the loop bench's transients carry the ring, whose waveforms it would damp.

Later the cause was found in wincmp's flag outputs, which carried almost no capacitance, and with 4 fF on each the whole scan deck runs through with trapezoidal integration too (failure note on wincmp's flag outputs). The scan still integrates with first-order gear, which gives the same edges.

In run bands_ff_0p735v_m40c_-40 (schematic) the scan with first-order gear took 174 CPU s (151 s in the CI run of eb4ff1e, on a faster machine) and gave the same edges, 0.3625 and 0.6374; at ff, 125 °C it took 158 CPU s (130 s in CI).
