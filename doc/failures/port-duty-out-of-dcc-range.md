# Port duty beyond the reach of the duty-cycle corrector

In the first locked loop at typical (bench `loop`, tt_0p70v_25c, schematic) the port clock ran at 68.5 % duty with the dcc at its middle code 32.

Cause: the dcc was designed for a ring tap near 42 % duty, the low end of the plan's 39 to 55 %. The ring that was built has taps at 57 to 62 % duty, because the current-source loads give a slow rising edge. The dcc's own shift came on top, and its range at typical is about 21 %, so it could not bring this tap to 50 %. At ss_0p665v_125c the pulse inside the dcc collapsed and the port stopped toggling, so the loop bench could not count there.

Fix: the dcc now has a third input inverter, so its bank sees the inverted tap at 38 to 43 % duty, the range it was designed for. The port then ran at 48.7 % (tt), 48.8 % (ss) and 46.9 % (ff) at code 32, uncorrected (bench `loop`, `signoff run`, schematic), and toggles at every corner. The port clock is now the inverse of the ring tap, which nothing downstream depends on.
