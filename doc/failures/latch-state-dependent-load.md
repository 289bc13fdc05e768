# Latch after a sense amplifier gave hysteresis

Both wincmp and dutydet first hung a NAND set-reset latch directly on the sense amplifier's outputs. The latch loaded the two sides differently depending on the value it held, so the comparator kept its old answer against a 4.6 mV input (dutydet) and tripped out of order (wincmp).

Cause: a state-dependent load on the decision nodes.

Fix: a 1-fin inverter on each sense-amplifier output, then a NOR latch.
