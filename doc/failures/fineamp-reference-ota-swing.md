# Reference current loop could not reach its operating point

The first way to make the current vrep/R used a five-transistor OTA (PMOS input pair at vrep) driving a PMOS source into a 10 kΩ resistor. At tt_0p70v_25c the resistor sat at 0.24 to 0.28 V instead of 0.08 V (trial netlists, schematic, operating point), because the OTA output could not rise above its own tail node (0.41 V with slvt inputs, 0.49 V with rvt inputs) while the output PMOS needed its gate higher still.

Cause: with a PMOS input near ground and a PMOS output device from the supply, the two gate-source voltages must add up to nearly the whole 0.665 V supply.

Fix: two flipped voltage followers, one on vrep and one on ground, with the resistor between their sources. Their NMOS shunts work near ground, and a copy of the ground follower's shunt current (with its bias added back) is the reference.
