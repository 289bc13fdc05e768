# Loop bench at ff stops at node ref with the fifth-of-coarse tail

With the cdac's tail copy at a fifth of the coarse current, bench loop at ff_0p735v_m40c stopped at the operating point of its phase-step settling run: gmin and source stepping failed, and the transient operating point ended with "Timestep too small; initial timepoint: trouble with node ref" (run /tmp/runs-fineamp/loop_ff3, schematic). Its fits ran through first: code 31 at 8 GHz, α 0.1221 and g 1.121 at the lock point, f_c 10.9 MHz, filter pole 24.07 MHz and fineamp pole 113.4 MHz. The band-step run of the same bench finished. With the lock figures of that run, the rows lock, spur_250, spur_500, agree_phase_step and agree_band_step got no value.

The same settling deck, run again by hand with the fineamp as it was before the change to its pole and gain (R1 16k, M13 4 fins, R4 20.8k), stopped at the same point, so the change to the fineamp is not the cause.

Cause: not found. It is the stop at node ref at ff, -40 °C that the note on the reference node at ff describes, which follows the start state of the run. The larger tail moves the lock point (lock share 0.474 at code 31, vfilt 98.3 mV), and with it the start state.

Status: open. The fix belongs with the reference node at ff and the loop bench's start levels, not with the fineamp.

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

So the stop comes at ref's falling edge, where wincmp returns to precharge, at code 31 with the larger tail, whatever the integration method. That points at wincmp's precharge with the larger input currents (review case L1, the note on wincmp's precharge and clock) rather than at the start levels. The tail stays at a sixth of the coarse current until that is found, and α is not raised.
