# Mixer high levels differ between its two paths

The XNOR's output is high through one of two paths: both inputs high (NMOS stacks) or both low (PMOS stacks). With the first sizing (NMOS 4 fins, PMOS 3 over 3 fins, load 4 fins) the both-low level was 8 % above the both-high level at typical. The replica only uses the both-high path, so the main filter settled off the replica level and lock moved by 56 ps.

Cause: the two paths were sized for speed, not for equal high levels into the triode load.

Fix: NMOS 5 fins, PMOS 4 over 3 fins, load 5 fins, chosen from a DC sweep of the fin options over the three corners. The two levels now match to 3 % at typical (168.6 and 164.2 mV, detector bench, schematic).

## Over corners and temperature

The 4-over-3 PMOS sizing held the two levels together at typical, 25 °C only. In short transients of refbuf, mixer, filter and fineamp at a 50 % reference and 1.0 ns delay (hand decks on the gain bench's netlists, runs /tmp/runs-window/exp/vh0L_tt125 and vh0_ff-40, schematic), the both-low level was 165.1 mV against 177.0 mV both-high at tt_0p70v_25c, 125 °C, and 195.0 mV against 185.1 mV at ff_0p735v_m40c, -40 °C. The main filter then settled 2.8 mV below vrep at tt, 125 °C (82.4 against 85.2 mV), which put the window centre 0.03 ns early there and 0.02 ns late at ff, -40 °C (gain bench, runs /tmp/runs-window/base_tt_125 and base_ff_m40).

Cause: a PMOS triode path against an NMOS triode load tracks the NMOS follower of the both-high path at one corner only.

Fix: the both-low stacks are NMOS followers of 5 fins on inverted inputs (an, bn), with inverters sized like refbuf's first stage, and the replica's and dummy's both-low stacks follow suit. Every high level is now the same device. The levels match to 0.02 mV (177.03 and 177.05 mV at tt, 125 °C, run /tmp/runs-window/exp/vhm1L_tt125), the filter settles within 0.05 mV of vrep, and the gain bench puts the window centre within 0.001 ns of quadrature at ss, 125 °C and ff, -40 °C (runs /tmp/runs-window/w1_ss_125 and w1_ff_m40).
