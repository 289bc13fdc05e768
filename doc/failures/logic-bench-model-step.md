# Logic bench: model runs crawled and stalled with a 10 ps print step

The first logic bench deck ran the loop model and the controller with `tran 10p`. The run took about 0.16 CPU seconds per nanosecond (1 to 3 ps steps throughout, even with fb still), so one cold start of 1,600 reference cycles would have cost about 17 CPU minutes. Twice the step then collapsed altogether, at 235.6 ns and at 409.5 ns, and the run made no progress for minutes. The same stall came back with the model alone and fixed control levels (242 ns), so the controller and d_cosim were not its cause (scratch runs under build/scratch, model with fits written for the bench's development).

Cause: with XSPICE parts in the deck ngspice tightens trtol to 1, and the 10 ps print step also capped the time step at 10 ps. The step control then never recovered after each digital edge of the mixer and flags.

Fix: the bench prints at 1 ns (`tran 1n`) and lets the model's own step control resolve the fb edges, as the model bench does. A cold start of 1,600 cycles now takes about 5 CPU seconds, and the whole bench about 46 CPU seconds (bench logic, typical fits).
