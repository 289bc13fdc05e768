# Phase margin at ss is short of 45 degrees

The model bench prints the phase margin of the fitted loop, 90° less the phase of the fitted filter pole and the fitted fineamp pole at f_c, at -40, 25 and 125 °C and at x = 0.37, 0.5 and 0.63, each the worst of the codes of the three ratios. With the tail at a fifth of the coarse current, the fineamp pole at 113 MHz at ff and the flatter g, the figures are:

| Corner | Least margin | Where | f_c there | Filter pole there | Fineamp pole | Run |
|---|---|---|---|---|---|---|
| ff_0p735v_m40c | 55.5° | 25 °C, x = 0.5, ratio 24 | 11.73 MHz | 21.7 MHz | 112.5 MHz | /tmp/runs-fineamp/model_ff2 |
| ss_0p665v_125c | 36.3° | 25 °C, x = 0.5, ratio 24 | 11.85 MHz | 12.8 MHz | 61.2 MHz | /tmp/runs-fineamp/model_ss |

At ss the margin at x = 0.5 is 40.8° at -40 °C and 40.6° at 125 °C. All figures come from the model's fits of the schematic. Bench model did not run at tt.

Cause: the filter pole at ss is 11.8 to 14.0 MHz in the fits, not the 16 to 17.5 MHz that the loop plan took for it, and the larger α puts f_c close to it (α·g up to 0.149 at the ratio 24 code, where α is 0.121 at 25 °C). The filter pole alone takes 42.7° at 25 °C, x = 0.5. The fineamp pole takes another 11°, because the RC that puts it at 113 MHz at ff gives 61 MHz at ss, where both passives are 15 % high. With that pole back at 120 MHz at ss the margin would still be about 42°.

Status: open. At ss, 25 °C, 45° needs f_c at or below 9.4 MHz with the fineamp pole at 61 MHz (10.7 MHz with it at 120 MHz), or a faster filter at ss. Lowering g there by another fifth would take the least gain at ss, -40 °C (0.85 at a 45 µA tail, bench gain, /tmp/runs-fineamp/gain_ss_m40) below 0.8, so it is not done here.
