# Replica level does not settle in an open-loop run

The loop bench was to take its filter preset from vrep at the end of an open-loop run with search set. Two 16 ns open-loop runs of the core at tt_0p70v_25c, code 42 (schematic), started with both filters at 81.5 mV and at 50 mV. Over whole fb cycles, vrep moved by 0.04 mV a cycle in the first and by 1.48 mV a cycle in the second, and it was still at 53.8 mV when the second run ended.

Cause: the replica filter (2.3 pF behind six series transistors) settles with a time constant of about 82 ns, so any run short enough for the band search ends close to wherever vrep was started.

Fix: each band run measures the drift of vrep over whole fb cycles. The first two start at 0.10 and 0.14 of the supply, and a straight line through rate against start level gives the level at which vrep holds still. Later runs and the lock run start there. At typical this came to 82.4 mV (the fitted settling level is 81.7 mV, the start level holds 0.7 mV above it because vrep steps down before the first fb edge).
