# Model: the loop rang with 1 ns steps

In lock the model's fine share x swung between 0.28 and 0.73 and the phase by ±0.04 reference cycles, with a period of 30 to 60 ns, at typical fits, -40 °C and code 40 (scratch cold-start runs of the model with the fits of run h10_model_tt_0p70v_25c). At 25 °C the swing was smaller (x from 0.42 to 0.56). Halving the fine gain or doubling the filter pole did not remove it, so it was not a loop with too little phase margin.

Cause: the time step. The deck ran `tran 1n`, which lets ngspice take steps of up to 1 ns. The XSPICE bridges see a threshold crossing of fb or ref only at a time point, so each XNOR edge came late by up to one step, which is a phase error of up to a quarter of a reference cycle.

| Largest step (same run, -40 °C, 5 to 7 us) | x | Phase span, cycles | CPU s |
|---|---|---|---|
| 1 ns | 0.28 to 0.73 | 0.08 | 4 |
| 200 ps | 0.41 to 0.50 | 0.016 | 4.7 |
| 100 ps | 0.42 to 0.51 | 0.017 | 5.7 |
| 50 ps | 0.43 to 0.50 | 0.014 | 7.5 |

Fix: the model and logic benches cap the step at 100 ps. A 10 fF capacitor on fb and ref, meant to give the step control a charge to follow through each edge, worked as well at 1 ns but stalled the ramp at 71 us, so it was left out.
