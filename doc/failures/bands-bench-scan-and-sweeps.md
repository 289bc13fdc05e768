# Bands bench: operating points per code and the window scan

The bench first swept vfilt at every code with vbp held, one `dc` a code in a single deck. Each sweep starts with a full operating-point search, and at -40 °C that took about 7.7 CPU s a code (gmin stepping), while the 55 sweep points after it cost almost nothing (scratch decks beside run bands tt_0p70v_25c at -40 °C, schematic). Sweeping the code inside one `dc`, with B-source bits and vfilt folded into one swept source, did not help: ngspice fell back to a full search at every code change, also with the bits ramped over ten points and with itl2 at 400. 64 codes would have taken over 8 CPU minutes.

Fix: every code gets one operating point at the replica level, as the model's fit takes it (source stepping, and at -40 °C a temperature sweep down from 25 °C), and only codes 0, 31, 63 and the code nearest 8 GHz are swept. The fine share at each edge is interpolated over the log of the tail current between the swept codes, and the bench prints how far the interpolation lands from the 8 GHz code's own sweep.

The window scan clocks wincmp with ref while vfilt steps once a cycle. Three faults stopped it in turn, all with "timestep too small" at node ref:

- The operating point left both set-reset latches at their metastable point, and the run stopped as they fell out of it (0.16 ns in). The scan now gives the latches their start state with `.ic`.
- With the step free up to 20 or 50 ps, the run stopped in the first decision (1.07 ns in), with trap and with gear alike. A 5 ps limit everywhere ran through but took 23 ms a step. ref is now a pwl with a corner every 4 ps through each edge, for 400 ps after each rise and 120 ps after each fall, and the step is free up to 40 ps between. Shorter dense spans (160 and 60 ps) stopped again after the decision, and corners that began only after the falling edge stopped within it.
- With the bias in the deck, the scan found no operating point at -40 °C. vbp is held at the bias's own level, which the decision does not depend on.

The scan still costs about 120 CPU s at one code (tt_0p70v_25c, 125 °C, 19 cycles, schematic), so it runs at code 31 only and its replica share at each edge serves every code. Codes 0 and 63 scanned in the same way at tt, 125 °C gave 0.3557 and 0.3608 at the low edge and 0.6438 and 0.6388 at the high edge, against 0.3623 and 0.6373 at code 31 (schematic, scratch runs). This stays open: the spread is up to 0.0065 of share, about 0.07 % of frequency at α = 0.1.

The direct transients through the whole chain first ran six chains (codes 0, the one nearest 8 GHz and 63, at both edges) for 2.5 ns at a 1 ps step, which took 376 CPU s at tt_0p70v_25c, 125 °C and 442 CPU s at -40 °C, where the deck with the bias in also found no operating point and ran again with vbp held (runs bands tt_0p70v_25c at -40 and 125 °C, schematic). They now run four chains (the lowest band edge, both edges at the 8 GHz code and the highest band edge) for 2.1 ns at 2 ps, with vbp held below 25 °C. A whole run still takes about 340 CPU s at ss_0p665v_125c, 125 °C, over the five minutes it was meant to stay under, mostly in the scan and the direct transients. This stays open.

At ff_0p735v_m40c, -40 °C, the direct transients with vbp held found no operating point with wincmp in precharge (run bands ff_m40, schematic). As in the model's fit, the deck then runs again with wincmp evaluating, where its inputs conduct the same way. In evaluation the run stopped 67 ps in at a latch output (node lon_k0) as the latches fell out of their metastable point, so the direct decks now give the latches a start state with `.ic`, as the scan does. With it the deck found its operating point in precharge and the run went through (363 CPU s).

In the CI run of eb4ff1e the bench took 317 to 513 CPU s a corner and temperature, most of it in the scan (119 to 158 s) and the direct transients (110 to 176 s). The direct transients spend much of theirs on the operating point, which gmin stepping finds over all four chains at once: 82 CPU s at tt_0p70v_25c, -40 °C and 32 s at ff_0p735v_m40c, 125 °C (the decks of that run stopped after their first 2 ps step, on a machine about 1.2 times slower than CI), while each chain alone took 11 to 12.5 s at tt, -40 °C. Started with a .nodeset on every node from that operating point, the deck at tt, -40 °C found it in 4.9 s, but its frequencies moved by up to 2.5e-6 of their value (the 8 GHz code's high edge, 8.1068095 against 8.1068301 GHz), which can change an error printed to 0.001 %, so that start was not taken and this cost stays. The scan's operating point takes 10 CPU s at -40 °C and 3 s at 125 °C.

The one cut is in the vfilt sweeps (failure note on the sweep at tt, -40 °C). With it, every figure the bench printed other than CPU, the band table included, was the same as in the CI run at every corner and temperature (runs bands_tt_0p70v_25c_-40 to bands_ff_0p735v_m40c_125, schematic). The aim of 300 CPU s a run is not met:

| corner, temperature | CPU s, CI run of eb4ff1e | CPU s, this bench here |
|---|---|---|
| tt_0p70v_25c, -40 °C | 513 | 577 |
| tt_0p70v_25c, 125 °C | 331 | 391 |
| ss_0p665v_125c, -40 °C | 435 | 570 |
| ss_0p665v_125c, 125 °C | 317 | 435 |
| ff_0p735v_m40c, -40 °C | 489 | 638 |
| ff_0p735v_m40c, 125 °C | 348 | 440 |

This machine's speed against CI's moved from run to run (the scan at tt, -40 °C took 157 CPU s here and 158 s in CI, the direct transients 203 and 158 s), so the saving is read from the runs that no longer happen: 25.3 CPU s of failed sweeps at tt, -40 °C, and none elsewhere.

