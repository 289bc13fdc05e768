# A larger fineamp capacitor lowered the filter pole

The fineamp's second loop pole is the RC at its vfilt input (R1 into C1, behind the search switch). It was 234 MHz at ff, -40 °C with 16k and 50f, and the reference spur at ff needs it at 120 MHz or less there. The first try raised C1 to 105f. A trial AC deck of the schematic put the pole at 113 MHz at ff, -40 °C, and bench model at ff_0p735v_m40c agreed (fineamp_pole_mhz 112.95, run /tmp/runs-fineamp/model_ff, schematic).

The same run showed the filter pole at -40 °C down to 20.0 MHz (filter_pole_mhz_m40), against 25.9 MHz before the change (bench model at ff_0p735v_m40c on the previous design, run /tmp/runs/modelb_ff_0p735v_m40c, schematic). The ratio and the phase margin at ss, where the filter pole is lowest, both suffer from that.

Cause: at the filter's own pole (tens of MHz) 16k is small against the reactance of C1, so C1 sits almost directly on vfilt beside the filter's 230f. Going from 50f to 105f added about 45 fF to that node at ff.

Fix: C1 stays at 50f and R1 sets the pole. R1 goes to 36k, which gives 113 MHz at ff, -40 °C in a trial AC deck of the schematic (tail from a PMOS mirror at 10 µA, ring and wincmp as loads), and the filter node sees the same load as before. The kT/C noise on C1 does not change with R1.
