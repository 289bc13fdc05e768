# Logic bench: the cal_fail case first asked for more than the loop can hold

The case file for the calibration that can't succeed first shifted every band so that 8 GHz needed a fine share of 0.815 at code 63, taking the hold range as 0 to 1. On the model's development fits (scratch run of the logic bench, fits from a fit run of bench model at typical) the search ended at code 63, the loop never held, the first count after the hand-over was short and loss of lock restarted the search. cal_fail never came, because no window flag held for 64 cycles with the loop closed.

Cause: the share the loop can reach is set by the filter's swing against the replica level through the fine amplifier's curve, about 0.80 on those fits, not by the amplifier's limits alone. Beyond it the loop slips, which the controller rightly treats as loss of lock.

Fix: `--make-cases` computes that reach from the fits and aims half-way from the window's edge (0.63) to it, 0.721 on the typical fits. The loop then holds code 63 with fine_hi set and cal_fail is raised at cycle 693 (bench logic, typical fits). The case also checks the simulated share beyond 0.63 at code 63, so a stale case file fails with its reason.
