# Input switch mismatch moved the detector's flip

With 64-fin input devices behind 4-fin lvt chop switches, a 10 mV threshold shift on one switch moved the flip by 3.6 mV at the average, as much as a latch device and a third of an input device. This came from a sensitivity run at tt_0p70v_25c (schematic, no mismatch except one delvtrand of 10 mV at a time, the flip found by the search of bench `dutydet`).

Cause: the switch resistance and the larger input gates gave a recovery time close to the comparator's decision time, so how far kickback moved each gate during the decision depended on its own switch. Chopping does not cancel this, because the two chop phases use different switches.

Fix: 16-fin slvt switches hold the gates to the averages through the decision. The same run then gave 0.8 to 1.1 mV per 10 mV on a switch.
