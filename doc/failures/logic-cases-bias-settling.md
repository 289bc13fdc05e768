# Logic bench: cases aimed at a settled bias

With the typical fits of make model at commit a0698fe in tests/cases/model_fits_tt.sp, two cases of the logic bench failed: cal_fail never raised (the run ended in a new search at code 62) and drift_lol found the fine share at 0.648 before its ramp, outside the window.

Cause: python3 benches/logic.py --make-cases placed 8 GHz at a chosen fine share with the bias current settled, but the fitted bias settles slowly. With bias_tau_fast at 88 ns, the 80 cycles of bias_fast leave it at 0.974 of its final current, and bias_tau_slow (4.34 us) takes the rest, so during the cal_fail run it stood near 0.987. At code 63 the share moves by about 0.1 for 1 % of current, so the cal_fail case needed more than the loop can hold (x pinned at 0.81 gave 7.98 GHz), and the loop slipped, swung through fine_lo, stepped down and lost lock instead of holding fine_hi at code 63. The drift case had the same error and, with these fits, heating alone already needed a share near 0.96 at 125 °C, beyond the bisection's upper scale of 1.

Fix: the case files aim at the bias level of the moment (halfway through the cal_fail run's tracking, and at the two ends of the drift), from the fitted time constants, and the drift's hot scale is sought between 0.5 and 2. All 24 cases then passed (run build/signoff/logic_c of signoff sim signoff/lecuro.toml logic).
