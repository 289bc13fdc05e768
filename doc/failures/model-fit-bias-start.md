# Model fit: the bias start-up could not be simulated

The bias deck of the model fit runs bias, cdac and the ring's input from en low, raises en, and holds bias_fast for 80 reference cycles in one copy and not in the other. At typical, 25 °C, ngspice found no operating point with en low (gmin and source stepping failed) and stopped at the rising edge of en with "timestep too small" at node core_p1 of the bias. Starting from zero with `uic`, even with en high from the start, stopped at the first time point at the same node.

Cause: core_p1 sits between M1a and M1b of the core mirror, which are both off while en pulls pgate to vdd, so nothing sets its level. The review's case L1 asks for a DC path at every node.

Fix in the cell: M30 (one PMOS fin, gate on en) ties core_p1 to vdd while en is low. With it the operating point with en low is found by source stepping (typical, 25 °C, schematic, scratch run h10_dev_bias).

A second failure remained. With a 2 ns maximum step the transient still stopped at core_p1, 0.3 ns into the 1 ns edge of en, with pgate and core_p1 both pushed about 0.2 mV above vdd by the edge. This held for the bias alone, without M30, with M30 replaced by a resistor, and with gear integration or looser tolerances. A 10 ps maximum step from the edge on passes.

Fix in the bench: en and bias_fast are written as pwl sources with a corner every 10 ps through each 1 ns edge and for 30 ns after it, so the step stays short only there. The run lasts 10 us, and both copies are scaled by the settled current of the fast copy, because the copy without bias_fast has not settled by 6 us.

| Figure (typical, 25 °C, schematic, 6 us run h10_dev_bias2, each copy scaled by its own end value) | Value |
|---|---|
| 63 % of the coarse current with bias_fast | 88 ns |
| 63 % without bias_fast | 3.8 us |
| level without bias_fast when bias_fast falls (330 ns) | 0.001 |
| CPU time of the deck | 271 s |

The figures the model uses come from the bench's own run at each corner (bias_tau_fast_ns and bias_tau_slow_ns).

## Later: a cheaper grid

The 10 ps grid for 30 ns after each edge held about 27,000 of the deck's 30,000 time points, because ngspice restarts with a short step after each breakpoint. The grid now keeps 10 ps through the 1 ns edge and then spaces its corners by a step that grows by 15 % each, up to 30 ns after the edge. A grid of 50 ps through the edge stopped at core_p1 10.58 ns into the run at typical.

| Run (schematic, scratch runs of the bias deck, code 40 at tt and 51 at ss) | tau fast | tau slow | CPU s |
|---|---|---|---|
| tt, 25 °C, 10 ps grid (bench model run h10_model_tt_0p70v_25c) | 88.0 ns | 4.337 us | 303 |
| tt, 25 °C, growing grid | 88.0 ns | 4.337 us | 89 |
| ss, 125 °C, growing grid | 108.7 ns | 4.392 us | 71 |
