# Fine share flattened at the window edges when hot

The share curve saturates where a follower's shunt runs out of current. With the follower bias at half of the source current, the curve ends at x = 0.25 and 0.75, and at x = 0.37 the shunt on that side carries only about a quarter of the source current. At tt_0p70v_25c, 125 °C the window share's slope at x = 0.37 and 0.63 was 0.74 to 0.85 times its ideal, and the ring share's slope at x = 0.37 was 0.28 to 0.67 (hand DC deck on the gain bench's netlists, run /tmp/runs-window/exp/a0_tt125, schematic). At ss_0p665v_125c, 125 °C the ring share reached x = 0.37 only beyond d = 0.25, outside the span the gain bench measures, so the bench gave no figure (run /tmp/runs-window/base_ss_125).

First fix: the follower bias was cut to a quarter of the source current (M18 at 8 fins), so the curve ends at 0.125 and 0.875. That mended x = 0.37, but at ss, 125 °C g at x = 0.63 came out at 0.73 for the ring share and 0.76 for the window share with a 40 µA tail (gain bench, run /tmp/runs-window/w1_ss_125).

Cause of the second failure: at x = 0.63 vfilt is about 20 mV below vrep, so the follower on vfilt sits lower while its shunt carries more current. The shunt's gate is the follower's drain, and with the smaller follower current the follower's source came down with it, so the follower ran out of drain-source voltage and its loop lost gain. The slow corner, hot, has the highest shunt threshold.

Fix: the followers are two rvt of 4 fins in series (8 before), which puts their sources back where they were, and the shunts and their copies have 8 fins (4 before), which lowers the shunt gate. In the hand DC deck the window share's slope at x = 0.63 rose from 0.75 to 0.95 at ss, 125 °C, 40 µA, with no change at ff, -40 °C (runs /tmp/runs-window/exp/b_w1_ss125, b_s3_ss125 and b_s3_ff-40). The gain bench now gives g of 0.93 to 1.19 at ss, 125 °C and 0.96 to 1.18 at tt, 125 °C over both shares, three window positions and three tails (runs /tmp/runs-window/w2_ss_125 and w2_tt_125).
