# Degenerated pair with a subtracted common current

A trial fineamp used a PMOS pair with split tails of vrep/(2R) and 25 kΩ between the sources, NMOS mirrors to a translinear diode pair, and half of each side's current subtracted to double the gain. It gave g = 1.0 at -40 °C and 0.48 at 125 °C at tt_0p70v_25c (trial netlist, schematic, DC sweep against the detector bench's filter slope).

Cause: the pair ran in moderate inversion, so its 2/gm (17 to 38 kΩ over temperature) was as large as the resistor, and the mirrors that set the subtracted share saw different drain voltages, whose effect on these 20 nm devices changed with temperature (the share left after subtraction moved from 0.48 to 0.56).

Fix: flipped followers in place of the plain pair, so the source nodes follow the inputs and the steered current is vdiff/R, and no subtraction: each follower's bias is added back at the diode instead.
