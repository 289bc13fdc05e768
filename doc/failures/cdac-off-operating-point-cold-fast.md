# cdac nearly off: no operating point at ff, -40 °C

The bias deck of the model fit starts from the operating point with en low, where the bias holds vbp near vdd and the cdac is off. At ff, -40 °C, ngspice found none (gmin and source stepping failed, every branch current nan), so bench model stops there at the fast corner.

Scratch decks at ff, -40 °C (schematic, cdac with its tail into an 8-fin diode and its coarse output into 0 V):

| vbp | Code | Operating point |
|---|---|---|
| 0.735 V (vdd) | 0, 40 and 63 | none |
| 0.72 V, 0.65 V | 40 | none |
| 0.5 V | 40 | found (42 uA) |
| 0.735 V at ff, 25 °C | 40 | found |

One stack of two off PMOS devices alone converges at the same corner, and a 1 Tohm shunt on every node (rshunt) did not help the cdac. Starting the bias deck from zero with `uic` and the bias outputs at their off levels also failed at ff, and at typical it gave a 63 % time of 143 ns against 88 ns from the operating point, so it does not measure the same start.

Cause: not found yet. The failure needs the decode and the segment sources together with vbp near vdd, which is the cdac's state whenever en is low.

Fix: none yet. bench model fails at ff_0p735v_m40c, which is on the pending list with review case L1.
