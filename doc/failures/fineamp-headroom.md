# Fine amplifier pair ran out of headroom

The first fineamp used a pmos_slvt pair. Near the weak-inversion gm/Id of 24 it put the tail node only about 0.27 V above ground, and with ifine on the ring's ictl at 0.32 V the output device had no drain-source voltage left.

Cause: the low threshold of slvt against an output node held up by the ring's input diode.

Fix: pmos_rvt, two in series, 15 fins each, which raises the tail to 0.39 V at typical. At ss_0p665v_125c the gain still falls to 0.48 for the same reason (the tail sinks to 0.35 V while ictl stays near 0.28 V). That case is not fixed yet: both drains on matched low diodes with the ifine side mirrored out to ictl is the planned fix.
