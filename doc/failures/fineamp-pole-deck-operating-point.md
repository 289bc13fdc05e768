# Fineamp pole deck found no operating point at ff, -40 °C

With the cdac's tail copy raised to a fifth of the coarse current, the fineamp pole deck of the fit (bias, cdac at the 8 GHz code 31, fineamp, wincmp and ring, AC from vfilt) found no operating point at ff_0p735v_m40c, -40 °C. Dynamic gmin, true gmin and source stepping all failed, and the fit stopped the run at the transient operating point. Bench loop at ff_0p735v_m40c then exited before its settling runs (run /tmp/runs-fineamp/loop_ff, schematic). The same deck with the reference follower M13 back at 4 fins failed the same way (by hand, from that run's deck), so it does not come from the fineamp change.

Cause: not found. It is the cold, fast operating point of bias and cdac that the earlier notes on the cdac operating points describe, met at one more deck.

Fix: where the deck fails, it runs again with vbp held at the level that the cdac current decks found at that temperature, as the share decks do. Bench model at ff_0p735v_m40c took that path at -40 °C and measured 112.95 MHz (run /tmp/runs-fineamp/model_ff, schematic, with the earlier 105f capacitor).
