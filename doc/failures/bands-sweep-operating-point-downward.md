# Bands sweep at tt, -40 °C: no operating point at the sweep's lowest level

With the fineamp resized for its input offset (front end at 32 times its fins), bench bands at
tt_0p70v_25c, -40 °C stopped in the CI run of 021c72a: code 31 found no operating point for its vfilt
sweep, in the several-code deck and alone, with wincmp precharged and evaluating (gmin and source
stepping failed, "singular matrix" at a switch node of the cdac). The operating point is found at the
sweep's first level, 20 mV. The same deck found one with the sweep run from 140 mV down to 20 mV,
with the sweep's grid moved by half a millivolt, and with vbp held 0.1 mV higher (scratch runs r1 to
r3, schematic), so the fault is the solver's path, not a missing DC path.

A code that finds no operating point alone in either phase now runs its sweep downward, and the
bench turns the sweep round before it reads it. Bench bands at tt_0p70v_25c, -40 °C then ran through
with every band row met (least overlap 41.16 %, run bands_tt40, 490 CPU s).

In the CI run of eb4ff1e the several-code deck at tt, -40 °C stopped at code 31 again, and code 31
alone then failed upward in precharge (15.3 CPU s) and in evaluation (10.0 CPU s) before its
downward sweep ran in precharge (7.1 CPU s). The code that stops the several-code deck has already
failed upward in precharge there, so it now runs downward first, and upward only if both phases
fail downward. The codes after it never ran in the deck and go upward first as before (code 63
here). Run bands_tt_0p70v_25c_-40 (schematic) then skipped both failed sweeps, and every figure it
printed was the same as in the CI run, band table included.
