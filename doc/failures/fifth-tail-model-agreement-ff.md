# Fifth-of-coarse tail: the model's band step parts from the transistors' at ff

To widen the bands, the cdac's tail copy was raised from a sixth to a fifth of the coarse current, and the fineamp's second pole was lowered to 113 MHz at ff, -40 °C (R1 at 36k, M13 at 2 fins, R4 at 16k) to hold the spur and the phase margin. With the wincmp start state of the loop bench fixed (note on the fifth-of-coarse tail at ff), bench loop gave these figures (schematic, runs int5_loop_*):

| Corner | α at lock | g at lock | f_c | spur_250 | agree_phase_step | agree_band_step |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.1166 | 1.176 | 10.90 MHz | -38.37 dBc | 9.99 % | 12.23 % |
| ss_0p665v_125c | 0.1054 | 0.948 | 7.89 MHz | -46.61 dBc | 11.21 % | 15.03 % |
| ff_0p735v_m40c | 0.1221 | 1.121 | 10.91 MHz | -31.78 dBc | 5.79 % | 91.06 % |

The bands bench met every band row with the fifth tail, so the tail did what it was meant to do. Before the fineamp change (runs tt_m40, tt_125, ss_m40, ss_125, ff_m40 and ff_125 of bench bands, schematic) it gave:

| Corner, temperature | f_bottom | f_top | widest band | least overlap (codes) | steps | α at 6, 7, 8 GHz |
|---|---|---|---|---|---|---|
| tt, -40 °C | 3.694 GHz | 12.562 GHz | 3.42 % | 45.3 % (9, 10) | 1.61 to 2.37 % | 0.125, 0.123, 0.121 |
| tt, 125 °C | 3.935 GHz | 11.780 GHz | 3.21 % | 53.6 % (9, 10) | 1.43 to 2.10 % | 0.110, 0.107, 0.106 |
| ss, -40 °C | 3.153 GHz | 10.638 GHz | 3.43 % | 44.0 % (9, 10) | 1.51 to 2.40 % | 0.126, 0.122, 0.117 |
| ss, 125 °C | 3.254 GHz | 9.817 GHz | 3.25 % | 53.1 % (9, 10) | 1.43 to 2.14 % | 0.110, 0.108, 0.103 |
| ff, -40 °C | 4.342 GHz | 14.611 GHz | 3.54 % | 51.4 % (9, 10) | 1.58 to 2.33 % | 0.123, 0.121, 0.119 |
| ff, 125 °C | 4.771 GHz | 14.075 GHz | 3.29 % | 59.4 % (9, 10) | 1.40 to 2.06 % | 0.106, 0.105, 0.104 |

After the fineamp change it gave 46.6 % at ss, -40 °C (run int5_bands_ss_m40), and with the tail back at a sixth 24.5 % there (run c2_bands_ss_m40). agree_band_step at ff, which was met before (15.77 %), is not.

At ff the band step (code 30 to 31, 26 ns in) gave the transistors a 304 ps step with an undershoot 14 ps below the final delay of 827 ps (4.6 % of the step), and the model a 261 ps step with an undershoot 21 ps below its final 840 ps (8 %). With the settling band at 5 % of the step, the transistors settled 22.7 ns after the step and the model 43.4 ns after it.

Three more attempts, each a bench loop run with one change:

| Change | ff agree_phase / agree_band | tt | ss | Runs |
|---|---|---|---|---|
| R1 back to 16k (fineamp pole 234.9 MHz at ff) | 32.6 % / 18.1 % | not run | not run | var16_loop_ff |
| R1 at 24k (164.6 MHz at ff) | 52.5 % / 69.4 % | 6.7 % / 7.7 % | 1.1 % / 6.1 % | var24_loop_* |
| R1 at 36k, and the model's fineamp pole moved ahead of its share curve, as the RC sits in the cell | 8.2 % / 90.9 % | 10.9 % / 12.2 % | 11.0 % / 16.2 % | var36m_loop_* |

The settling time against a 5 % band is very sensitive where an undershoot comes near 5 % of the step, and the model's undershoot at ff is about twice the transistors' in every variant. The cause in the model is not found. The band step starts in lock at code 30, where the lock share lies near the window's edge, so the share curve's fit away from the window centre is the first suspect.

Status: the tail is back at a sixth of the coarse current and the fineamp as it was, so the loop rows stay as they were met. The bands bench, the phase-margin figures of the model bench, the fineamp pole fit at each temperature and the wincmp start state of the loop bench are kept. band_overlap and the raised α stand on `signoff/pending`.
