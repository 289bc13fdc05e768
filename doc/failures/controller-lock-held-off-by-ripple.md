# Lock held off by sampled ripple on a window flag

The first lock detector asked for both window flags low in every cycle of the 64-cycle count window. In the logic bench's cold start at 6 GHz (scratch run of `benches/logic.py` on the ngspice model with provisional fits written for the bench's development, not the typical fits) the search ended at code 25 and the loop settled with the fine share near 0.57. The filter ripple, sampled on ref, lifted the share past 0.63 in about one cycle of four, so fine_hi fired once every few cycles and never for 8 in a row. Tracking rightly made no step, but lock was never declared in 1,000 cycles.

Cause: wincmp samples the filter ripple on ref (design review finding 9), so a flag can fire for single cycles while the loop sits inside the window with margin to spare. Treating any flag as a reason to withhold lock let ripple block lock for good, with no step to end it.

Fix: a flag counts against lock only when it holds for the 8 cycles that would make tracking step. Shorter runs are ripple and are ignored by both. The cold start at 6 GHz then locked 2.69 us after en, like the other ratios, and a unit case with fine_hi chattering one cycle in four (flag_ripple) now holds the behaviour.
