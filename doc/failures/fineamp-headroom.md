# Fine amplifier pair ran out of headroom

The first fineamp used a pmos_slvt pair. Near the weak-inversion gm/Id of 24 it put the tail node only about 0.27 V above ground, and with ifine on the ring's ictl at 0.32 V the output device had no drain-source voltage left.

Cause: the low threshold of slvt against an output node held up by the ring's input diode.

First fix: pmos_rvt, two in series, 15 fins each, which raised the tail to 0.39 V at typical. At ss_0p665v_125c the gain still fell to 0.48 for the same reason (the tail sank to 0.35 V while ictl stayed near 0.28 V), and to 0.24 with a 20 µA tail (fineamp bench, schematic).

## Fix

Moving both drains onto low diodes cures the headroom, but a plain pair then has the gain of weak inversion, which swings from 1.0 to 2.2 over the corners and temperatures (failure note "Weak-inversion pair gain swings with temperature"). The second fineamp therefore does both: the tail pair drains into matched low diodes, with the ifine side mirrored out to ictl, and the gain is referred to vrep.

Two flipped followers, on vfilt (through the search switch and the 16k/50f pole) and on vrep, each take half of a reference current into their source, with R4 between the sources, so the steered current is (vrep - vfilt)/R4. The reference current is vrep/R3, made by two more followers (on vrep and on ground) across R3. The followers' shunt currents, with their bias added back, feed two PMOS diodes in weak inversion, and the 200-fin tail pair on those diodes copies their ratio onto the tail. That gives x - 0.5 = R3 (vrep - vfilt) / (R4 vrep) at any tail current, with R4 = 20.8k and R3 = 10k. The filter slope is close to 2·vrep (1.96 to 2.11 times vrep over the corners and temperatures in the gain bench), so g is set by R3/R4 and comes out near 1.

The tail node now sits at 0.35 to 0.46 V from 5 to 40 µA, the tail drains at 0.15 to 0.24 V, and ictl only has to hold the drain of a PMOS copy from the supply. The window share saturates at 0.25 and 0.75, outside the window at 0.37 and 0.63.

What is left of the temperature dependence comes from the followers, whose loop gain falls when hot (follower gain 0.87 at ss_0p665v_125c against 0.96 at -40 °C). The ground follower of the reference is sized small enough that it loses gain with them, which lowers the reference current by up to 30 % at ss, 125 °C and holds g. The ring share carries the ifine mirror as well, so it is printed beside the window share (failure note "ifine mirror gain moved with the tail current").

## Run

Gain bench (benches/cells/gain.py, schematic): refbuf, mixer, filter and fineamp in line at 45 % reference duty for the filter slope and vrep, then the fineamp alone at that vrep with the ring's ictl diode carrying 7.4 times the tail and wincmp's inputs as loads. `signoff sim` with `--at temp=-40,25,125` at each corner, run folder build/signoff/scratch_fineamp.sim.gain. g is |dx/dd|.

| Condition | g, ring share, 5 / 14 / 40 µA | g, window share, 5 / 14 / 40 µA |
|---|---|---|
| tt_0p70v_25c, 25 °C | 1.22 / 1.14 / 1.03 | 1.14 / 1.11 / 1.06 |
| tt_0p70v_25c, -40 °C | 1.24 / 1.16 / 1.04 | 1.18 / 1.14 / 1.07 |
| tt_0p70v_25c, 125 °C | 1.08 / 1.01 / 0.92 | 0.99 / 0.96 / 0.93 |
| ss_0p665v_125c, 125 °C | 1.04 / 0.97 / 0.89 | 0.98 / 0.95 / 0.91 |
| ss_0p665v_125c, -40 °C | 1.20 / 1.12 / 1.00 | 1.18 / 1.14 / 1.06 |
| ss_0p665v_125c, 25 °C | 1.20 / 1.12 / 1.01 | 1.16 / 1.12 / 1.06 |
| ff_0p735v_m40c, -40 °C | 1.29 / 1.20 / 1.08 | 1.19 / 1.16 / 1.09 |
| ff_0p735v_m40c, 125 °C | 1.12 / 1.05 / 0.96 | 1.00 / 0.98 / 0.95 |
| ff_0p735v_m40c, 25 °C | 1.26 / 1.18 / 1.07 | 1.15 / 1.12 / 1.07 |

The least g is 0.89 (ss, 125 °C, 40 µA) against the 0.8 that the loop budget needs, and the highest is 1.29 (ff, -40 °C, 5 µA). With the detector cells in line at a 14 µA tail, g is 0.87 to 1.18. Each condition took 115 to 123 CPU seconds. The fineamp bench (same conditions, build/signoff/scratch_fineamp.sim.fa) puts the window edges at ±18 to ±26 mV of vdiff, symmetric within 0.8 mV, and the pole at 165 MHz at typical, 120 MHz at ss and 230 MHz at ff. The cell draws 40 to 88 µA.
