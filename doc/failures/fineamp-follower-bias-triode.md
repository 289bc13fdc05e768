# Follower bias sinks in triode at 125 °C

In one trial of the flipped-follower stage the follower bias sinks were four lvt devices in series, and the input devices were lvt. At ss_0p665v_125c the transconductance fell to less than half of 1/R and g to 0.41 (trial netlist, schematic).

Cause: the follower's drain node sits one NMOS threshold above ground (0.15 V hot), too low for a stack of four, so the sink lost its output resistance and the follower its loop gain.

Fix: the bias sinks are two slvt devices in series, the inputs are rvt (two of 8 fins in series) so the source node sits higher, and the shunts are slvt. The follower gain is still 0.87 at ss_0p665v_125c against 0.96 at -40 °C, which is most of the remaining temperature slope of g.
