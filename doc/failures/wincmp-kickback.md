# Window comparator thresholds pulled by kickback

The first wincmp used a clocked tail under each current comparator. At each clock edge wa and wb dipped by 75 mV, and the side with more current recovered first, so the trips landed at x = 0.42 and 0.58 instead of 0.37 and 0.63. With the ratioed 7:12 inputs, the two decision nodes also had different capacitance.

Cause: charge kicked back into the low-impedance current inputs, and unequal node capacitance.

Fix: no clocked tail, and equal 12-fin cascodes on both sides. The trips are now 0.368 and 0.637 at typical (wincmp bench, schematic).
