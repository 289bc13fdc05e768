# Loop settling runs: the step across the switching nodes

The settling runs of bench loop put the ring and the dividers in one behavioural block, so nothing in the deck has to follow the 8 GHz ring, and the step could grow far past the 2.4 ps of the whole transistor loop. It could not grow freely. All runs below are copies of the decks of runs `loop_tt1` (tt, 25 °C, schematic) with only the step changed, 30 ns long unless stated.

| Step | Result |
|---|---|
| 5 ps at most, the whole run | phase step ran 180 ns; band step stopped at 16.39 ns, "timestep too small", node ref |
| 8, 10, 12, 20 or 40 ps at most, trap or gear | stopped 18 to 23 ps into the run, at the first reference edge, node ref |
| 20 ps with 0.15 fF or 5 fF at ref | stopped at the same point |
| 40 ps with a breakpoint every 4 ps through each reference edge | stopped at 1.85 ns, just after the falling edge's breakpoints ended |
| 40 ps, window comparator left out | ran through (only to find the cause) |
| 40 ps, 4 ps bounded through the switching windows | ran 30 ns with 2,703 time points against 6,101 at 5 ps, and the band step ran its 184 ns |

The node that ngspice names (ref, once even a code bit held by a source) is not the one that fails. The failures come where steps of 10 ps or more cross a switching inverter or the comparator's latch, whose own time constants are a few picoseconds. Trapezoidal steps far longer than a regenerating node's time constant flip its sign from step to step, and the run never recovers. With 5 ps everywhere the band step still crossed a slow latch decision 0.35 ns after a reference edge with too long a step. Breakpoints do not serve as a step limit, because ngspice restarts with a short step after each one and the run then costs more.

Fix: the behavioural ring block bounds the step (Verilog-A `$bound_step`) through its own output edges (±64 ps about each), from 20 ps before each reference rising edge to 400 ps after it (the comparator decides there), and through each falling edge (to 120 ps after it). Between them the step may grow to 40 ps. The block knows where the reference edges fall, because its phase is integrated against the nominal reference. At tt a 4 ps bound ran through, but at ff the phase step stopped 4.034 ns into the run, in the second reference rising edge, with 4 ps and with 3 ps, and with gear at 4 ps it stopped in the first (runs `loop3_ff_0p735v_m40c` and copies of its deck). With 2.4 ps, the step of the whole transistor loop, it ran through, so 2.4 ps is the bound at every corner.
