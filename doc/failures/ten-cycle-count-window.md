# Ten-cycle transistor run: a count of 33 in one reference cycle

The first ten-cycle run on transistors at tt (run `loop3_tt_0p70v_25c`, schematic) counted 32 ring cycles in nine reference cycles and 33 in one, so the bench reported no lock, although every fb cycle held 32 ring cycles.

Cause: the run starts 10 degrees late of the settling run's delay, and the transistor ring runs about 0.3 % faster at a given code than the behavioural ring fitted from the ring alone (band centre at code 39: 7.948 GHz in the whole transistor loop's open-loop run, 7.922 GHz from the fit). So the whole loop locks about 100 ps earlier, and the delay moved by 146 ps over the ten cycles, more than one ring period (125 ps). Counting windows fixed to the reference then take in one extra ring edge. That is the correction itself, not a wrong ratio.

Fix: the count is taken per fb cycle (32 ring cycles between successive fb edges), which only a wrong divider ratio can change. The bench still prints the counts per reference cycle and their sum over the ten cycles. The correction test no longer measures against the settling run's delay either: it asks that the delay move one way, more slowly at the end, with the control level following it, because the transistor loop's own lock point lies about 100 ps from the behavioural one.
