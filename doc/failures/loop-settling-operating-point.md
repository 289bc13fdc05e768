# The loop bench's settling run found no operating point at ff, -40 °C

The loop bench's decks left the core's outputs bare: fb, fine_hi, fine_lo and duty_hi drove nothing, and ref had no wire load. In the product they drive the controller's inputs, so the decks first gave each of them a one-fin inverter and its wire, and ref its wire.

With that change bench loop at ff_0p735v_m40c stopped at its first deck (scratch run loop_ff before the fix, schematic): the settling run's Newton iteration hit a singular matrix, dynamic and true gmin stepping and source stepping all failed, and ngspice's default transient operating point (100 ns steps over 10 µs) gave NaN at every node, reported as "Timestep too small; initial timepoint: trouble with node ref". At tt the bench ran through and locked.

Copies of that deck cut to 0.2 ns (scratch decks) show that the circuit has an operating point and that the failure follows the matrix, not a missing DC path:

| Deck | Operating point |
|---|---|
| both changes (the failing run) | none |
| without the 0.15 fF on ref, inverters in | found by gmin stepping |
| without the inverters, 0.15 fF on ref in | found by gmin stepping |
| neither change | found by gmin stepping |
| both changes, no fb inverter | found by gmin stepping |
| both changes, no flag inverters | none |
| both changes, no start state for wincmp | found by gmin stepping |
| both changes, with `optran 1 1 1 1p 1p 0` | a start from a 1 ps transient operating point, not a valid one (below) |

A capacitor is open at DC, so the first two rows solve the same equations. Only the order of the sparse matrix differs, and with it whether gmin stepping converges.

A 1 ps transient operating point (`optran 1 1 1 1p 1p 0`) did give the failing deck a start, but not a valid one: it ignores the start levels, so the run began with vrep near 0 V in place of 90 mV and fb never reached mid-rail, and the bench stopped on its own check of fb's edges (scratch run loop_ff with the optran). With supply ramping over 1 ns the start was no better.

Fix: the controller's input pins are 0.2 fF capacitors on fb, fine_hi, fine_lo and duty_hi, with a wire on fb and duty_hi (fine_hi and fine_lo carry their route inside wincmp), and ref has its wire. A capacitor leaves the DC equations alone. The deck with these loads found its operating point by gmin stepping from five filter start levels (80 to 105 mV), as the deck without any loads did. The loop bench now also counts a run that needed ngspice's transient operating point as failed, because such a run has no valid start.
