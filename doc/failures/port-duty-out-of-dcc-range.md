# Port duty beyond the reach of the duty-cycle corrector

In the first locked loop at typical (bench `loop`, tt_0p70v_25c, schematic) the port clock ran at 68.5 % duty with the dcc at its middle code 32.

Cause: the dcc was designed for a ring tap near 42 % duty, the low end of the plan's 39 to 55 %. The ring that was built has taps at 57 to 62 % duty, because the current-source loads give a slow rising edge, and the dcc then adds its own shift. Its range at typical is about 21 %, so it cannot bring this tap to 50 %.

Fix: not done yet. The ring's tap duty and the dcc's range have to be set together, with the dcc's range a share of the period. Rows `duty` and `duty_uncorrected` wait for the duty bench, and the case is on `signoff/pending`.
