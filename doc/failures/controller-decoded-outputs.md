# Controller outputs decoded from the state glitched

The first controller drove en, bias_fast, search and searching straight from a decode of the band controller's state. In the controller's Icarus unit bench (rtl/tb, RTL simulation) search fell to 0 and rose again within the same time step at every move between the settle and count states of the search. The cal_fail case waited for the end of the search on search falling, woke on the first of these glitches and found the search still at code 48, so the case failed.

Cause: when the state register changes, the OR of two state compares can pass through a value where neither holds. On silicon that is a short pulse on search or bias_fast into the analog core, which would open or close the loop for a moment, and through d_cosim it becomes an event on the pin.

Fix: the pins into the core and the searching status are flops, loaded from the same decode one cycle later. The unit bench then passed all twelve cases, with the bias phase still exactly 80 cycles long.
