# Mixer high levels differ between its two paths

The XNOR's output is high through one of two paths: both inputs high (NMOS stacks) or both low (PMOS stacks). With the first sizing (NMOS 4 fins, PMOS 3 over 3 fins, load 4 fins) the both-low level was 8 % above the both-high level at typical. The replica only uses the both-high path, so the main filter settled off the replica level and lock moved by 56 ps.

Cause: the two paths were sized for speed, not for equal high levels into the triode load.

Fix: NMOS 5 fins, PMOS 4 over 3 fins, load 5 fins, chosen from a DC sweep of the fin options over the three corners. The two levels now match to 3 % at typical (168.6 and 164.2 mV, detector bench, schematic).
