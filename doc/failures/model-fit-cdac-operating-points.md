# Model fit: cdac currents at 64 codes had no operating point

The fit needs the coarse and tail currents of the cdac at every code, with the fine amplifier and the ring's input as loads. A first deck placed 64 copies of the chain side by side and had not converged after 10 CPU minutes. A DC sweep of one chain over a code source whose bits are B-sources then stopped at typical, 25 °C, at code 37 with "timestep too small" at node core_p1 of the bias, after gmin stepping at every code (scratch run h10_dev_cur, schematic, present cdac). Ramping the bits from one code to the next over eight sweep points did not help, and a control loop of `alter` and `op` stopped without a message after 34 codes.

Every code solves on its own: code 36 at typical, 25 °C, took 1.9 CPU seconds in a deck of its own. The band-centre bench converges at every code for the same reason, since each of its runs starts afresh. A fresh start still failed at code 63 at -40 °C, and so did a start from the bias nodes of code 42 given as `.nodeset` (both at node core_p1, scratch run h10_dev_cur2).

Cause: the bias core, not the cdac. Newton loses the self-biased core at core_p1 when the load or the starting point changes, and the cdac loads vbp with its gates only.

Fix in the bench: one deck a code. The first code's deck holds the bias and prints vbp, and every other code holds vbp at that level with a source. The cdac currents at codes 0, 21, 42 and 63 at -40 °C took 18 CPU seconds this way.
