# Threshold-referenced loop for the cdac current had no headroom

To give the cdac current a falling temperature coefficient, the first try was the usual self-biased loop: a resistor holds one NMOS gate-source voltage, a second NMOS in series with the resistor closes the loop, and its drain current goes into the vbp diode. At 0.665 V the resistor node (0.27 V) sat within a few millivolts of the vbp diode node, so the series device fell into triode and the loop set nothing. With a larger diode the loop regulated, but the operating point of bias and cdac alone failed at -40 C at tt and ff (bias and cdac operating points at 0.25 V outputs, schematic, scratch decks not kept).

Fix: no loop. A few microamps from the core into two stacked lvt diodes set a node near two thresholds, and an slvt source follower puts that node less one threshold (about 0.2 V) across a 6.5 kohm resistor. The follower's drain current feeds the vbp diode, and the core's own branch to that diode is cut to a 1-fin trickle. The cdac current then falls 19 to 24 % from -40 to 125 C at every corner, and the corner spread at 25 C narrowed from -25/+30 % to -17/+23 %.
