# Loop bench at ff stops at node ref with the fifth-of-coarse tail

With the cdac's tail copy at a fifth of the coarse current, bench loop at ff_0p735v_m40c stopped at the operating point of its phase-step settling run: gmin and source stepping failed, and the transient operating point ended with "Timestep too small; initial timepoint: trouble with node ref" (run /tmp/runs-fineamp/loop_ff3, schematic). Its fits ran through first: code 31 at 8 GHz, α 0.1221 and g 1.121 at the lock point, f_c 10.9 MHz, filter pole 24.07 MHz and fineamp pole 113.4 MHz. The band-step run of the same bench finished. With the lock figures of that run, the rows lock, spur_250, spur_500, agree_phase_step and agree_band_step got no value.

The same settling deck, run again by hand with the fineamp as it was before the change to its pole and gain (R1 16k, M13 4 fins, R4 20.8k), stopped at the same point, so the change to the fineamp is not the cause.

It looked like the stop at node ref at ff, -40 °C that the note on the reference node at ff describes, which follows the start state of the run. The larger tail moves the lock point (lock share 0.474 at code 31, vfilt 98.3 mV), and with it the start state. The runs below found the cause in wincmp's start state.

## Runs by hand

Copies of the phase-step settling deck of that run, each run to 2 ns with the run's own netlists (schematic):

| Change | Result |
|---|---|
| none | no operating point, transient operating point stops at node ref |
| code 30 instead of 31 at the start | runs through |
| filter start level 72.3 or 89.0 mV instead of 90.1 mV, or the ring's start phase of the band-step run | no operating point |
| itl1 and itl6 at 1000, or 100 gmin and source steps | no operating point |
| 1, 5 or 20 fF from ref to ground | no operating point |
| gear | no operating point |
| ref high at the start (delay -1 ns) | operating point by dynamic gmin stepping, then "timestep too small" at node ref at the first falling edge of ref (0.81 to 0.83 ns), with trap, with trap and xmu = 0.4, and with gear |

With ref high at the start, the operating point that dynamic gmin stepping found had both comparators and both set-reset latches of wincmp at their metastable points (outa_hi 0.400 V, outb_hi 0.423 V, state_hi and state_n_hi both 0.362 V), and the run stopped at the first falling edge of ref, where wincmp returns to precharge. The stop therefore follows wincmp's start state, not the integration method or the start levels of the filters.

Fix: the settling and ten-cycle runs of bench loop start while ref is low, so wincmp now starts as it is then in lock, precharged with neither flag set: an `.ic` on its decision nodes (outa, outb, p, q at vdd), its set and reset (low) and its latches (state low, state_n at vdd), as the filters already start at their levels. With that, the same deck found its operating point by dynamic gmin stepping and ran its whole 120 ns (2 min 15 s by hand, schematic). The tail stays at a fifth of the coarse current.
