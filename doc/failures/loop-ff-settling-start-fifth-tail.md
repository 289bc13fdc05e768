# Loop bench at ff stops at node ref with the fifth-of-coarse tail

With the cdac's tail copy at a fifth of the coarse current, bench loop at ff_0p735v_m40c stopped at the operating point of its phase-step settling run: gmin and source stepping failed, and the transient operating point ended with "Timestep too small; initial timepoint: trouble with node ref" (run /tmp/runs-fineamp/loop_ff3, schematic). Its fits ran through first: code 31 at 8 GHz, α 0.1221 and g 1.121 at the lock point, f_c 10.9 MHz, filter pole 24.07 MHz and fineamp pole 113.4 MHz. The band-step run of the same bench finished. With the lock figures of that run, the rows lock, spur_250, spur_500, agree_phase_step and agree_band_step got no value.

The same settling deck, run again by hand with the fineamp as it was before the change to its pole and gain (R1 16k, M13 4 fins, R4 20.8k), stopped at the same point, so the change to the fineamp is not the cause.

Cause: not found. It is the stop at node ref at ff, -40 °C that the note on the reference node at ff describes, which follows the start state of the run. The larger tail moves the lock point (lock share 0.474 at code 31, vfilt 98.3 mV), and with it the start state.

Status: open. The fix belongs with the reference node at ff and the loop bench's start levels, not with the fineamp.
