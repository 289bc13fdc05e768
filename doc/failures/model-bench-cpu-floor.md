# Model bench: eight CPU minutes a corner not reached

Bench model was to fit in 480 CPU s a corner, so that the ring fault could rerun it in CI. We measured where its CPU goes and tried the cheaper decks below. Two were kept, the early stop at ngspice's transient operating point and a 3 ns step for the bias deck, and the bench stays well above 480 s.

## Where the CPU goes

Runs wtm_base_tt, wtm_base_ss and wtm_base_ff (bench model at 6e3b874, three at once beside a fourth bench run) took these CPU seconds. Each group adds the decks of that kind over the three temperatures.

| Group | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| detector | 151 | 150 | 259 (5 ps stops at every temperature, 3 ps runs) |
| cdac currents | 54 | 41 | 79 |
| ring and ring check | 191 | 191 | 167 |
| share | 137 (precharge failed at -40 C) | 85 | 54 |
| bias settling | 69 | 62 | 90 (-40 C failed, 25 C run) |
| duty and amplifier pole | 20 | 16 | 22 |
| fits | 621 | 543 | 670 |
| cold starts and ramp | 278 | 285 | 281 |
| whole bench | 899 | 828 | 950 |

The load on the machine counts for much: the 25 °C detector deck took 55 s in run wtm_base_tt and 35.5 s alone, and the 25 °C ring deck 65 s against 41 to 43 s.

In the fit decks about 90 % of the analysis time is the loading of the BSIM-CMG devices (detector at 25 °C: 31.7 of 35.5 s, ring: 39.0 of 42.9 s), and the time step sits at its cap almost throughout (4369 time points in 20 ns at 5 ps, 3019 in 3 ns at 1 ps). The cost is therefore the device count times the time points times about 2.4 (detector) or 3.8 (rings) Newton iterations a point.

In the model runs a cold start in lock takes 59 time points a reference cycle: 35 at the 100 ps cap and 24 around the edges of ref, fb and the bridges. A third of the CPU is system time: d_cosim steps Icarus at every accepted time point, and each step is a hand-over between two threads (perf on cold_32_0 of run model_tt, 3.9 s user and 2.0 s system).

## What was tried

Scratch copies of the decks of run wtm_base_tt (typical, 25 °C unless named) gave these results.

| Change | CPU | Figures | Taken |
|---|---|---|---|
| Stop ngspice at "Transient op started" | failed precharge share deck at tt, -40 C: 51 s against 86 s (run wtm_kill_tt) | unchanged at all three corners, since such a deck was rejected anyway | yes |
| One ring to a deck | six decks 5.8 to 8.7 s each, about 42 s against 41.3 s for the deck of six | unchanged | no gain |
| One detector delay to a deck | 7.6 s, five of them 38 s against 35.5 s | unchanged | no gain |
| Detector at 10 ps, trap or gear, from zero or from an operating point | | stops with "timestep too small" at node ref0 30 to 35 ps in | no |
| Bias deck with a 10 ns largest step | 2297 time points against 6270 | bias_tau_fast 87.78 against 88.02 ns (-0.27 %), tau_slow within 0.001 % | no |
| The same with the corners after en for 600 ns | | stops with "timestep too small" at xbias_fast.core_p1 at 599 ns | no |
| Bias deck with a 5 ns largest step (tt 25 C, ss 125 C, ff 25 C) | 46 % fewer Newton iterations | bias_tau_fast -0.087, -0.028 and -0.093 %, tau_slow within 0.001 % | no |
| Bias deck with a 3 ns largest step, 2 ns where it stops | 25 % fewer Newton iterations (10,300 against 13,800 at tt) | bias_tau_fast -0.040, +0.020 and -0.001 %, tau_slow within 0.0002 % | yes |
| cdac currents at ff, -40 C, temperature sweep in 13 or 32.5 C steps | 267 or 260 iterations against 292 | within 2e-6 | no gain, source stepping at 25 C dominates |
| cdac currents from the currents of the six bits | | up to 33 % off at code 63, the coarse steps are not a binary sum | no |
| Ring run to 2 or 2.5 ns, from the first part of the 3 ns waveforms of the three runs | -33 or -17 % of the ring decks | frequencies move by up to 0.10 % (2 ns) or 0.04 % (2.5 ns), since the period alternates by 0.2 % from cycle to cycle at 1 ps steps, and at 2.5 ns the cubic's upper coefficients moved by up to 1.6 % (see the failure note on the fit CPU time) | no |
| Model with a 180 ps largest step (cold_32_0) | 66,700 time points against 89,400, CPU -18 % | x in lock swings 0.094 against 0.075, at 150 ps 0.143 | no |
| Model with trtol 7 for XSPICE (`set xtrtol=7`) | 88,200 time points against 89,400 | | no gain |
| Cold start ended 1 us after lock | -37 % a cold start | final code of cold_24_3 at tt 25 against 24, because the code steps at 4.57 us, after lock | no |
| Model deck held to one CPU | system time unchanged (2.0 s) | | no gain |

Note that the model's time points are set by breakpoints at the edges and by the 100 ps cap, not by the truncation error, and that the cap cannot pass 200 ps, the delay of the controller's outputs in model/controller.sp, without the ramp stalling (see the failure note on the model ramp).

## Result

The two changes leave every fit figure within 0.04 % (the bias figures are the only ones that moved) and every row met with the same figure, except step_period_ps at ff, 2.673 to 2.674 ps. Since the model runs take the bias time constants, their end samples moved too: final_fout_ghz by up to 0.2 % and final_code of cold_24_2 and cold_24_3 at ff from 16 to 17, a neighbouring band of the same 6 GHz target (run wtm_bias_ff against wtm_base_ff).

The CPU of an unchanged deck varied by up to 30 % between runs with the load on the machine (ring decks at tt: 191, 163 and 128 s), so the old and new trees were run side by side at each corner (runs wtm_pair_old and wtm_pair_new).

| Corner | fits, old | fits, new | model runs, old | model runs, new | whole, old | whole, new |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 533 | 475 | 298 | 303 | 831 | 778 |
| ss_0p665v_125c | 414 | 396 | 270 | 279 | 684 | 675 |
| ff_0p735v_m40c | 604 | 544 | 290 | 279 | 894 | 824 |

The saving is about 50 to 70 s where a deck fails its operating point (the share deck at tt, -40 C, and the bias deck at ff, -40 C) and the 20 s or so of the bias deck elsewhere, within the spread of the model runs.

## What is left

The cold starts and the ramp alone take 255 to 303 s, and the fits 396 to 544 s with the present decks. Every shorter or coarser run tried above, apart from the bias step that was taken, either stopped or moved a figure by 0.09 % or more, and most of the CPU sits in device loading at the step caps. The ring fault therefore stays in release runs.
