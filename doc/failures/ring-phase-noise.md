# The ring's own phase noise above its budget

The ring's share of the jitter budget is 2.5 ps (architecture, Model). Bench model estimates it from 24 charge kicks into stage1 in one transient at the 8 GHz code (the ring fed from a current source at the fitted ring current, taps loaded by tspc2 and dcc) and from .noise of the current into stage1 at 12 frozen points of the cycle, with the other two stage nodes and vpl held (lecuro/ring_noise.py). The free-running phase noise is high-passed by the fitted loop and integrated from 10 kHz to 125 MHz.

In the CI run of 23a8cf2 the ring gives 4.14, 8.85 and 3.38 ps at tt, ss and ff. The mirror that sets vpl is counted with the current noise, not here.

## The kicks fall in five clusters of phase

The kicks are 6.618 guessed periods apart, but the guess is the model's frequency, and the ring in the kick run is about 0.3 % slower (125.77 against 125.38 ps at tt, 125.17 against 124.74 ps at ss), so each kick moves on by about 0.60 of a cycle, close to 3/5. The 24 kicks then fall in five clusters (at tt near 0.1, 0.3, 0.5, 0.7 and 0.9 of the cycle, read from the kick runs of bench model before CI), and the sensitivity is interpolated across gaps of about 0.13 of a cycle. At ss the clusters sit 0.03 to 0.05 later, so the line from 0.16 to 0.32 crosses the steep edge of the sensitivity where the frozen points carry their largest noise (2e-11 to 4e-11 A/√Hz at 10 kHz). The mean sensitivity differs by only 16 % (-6.85e3 and -7.92e3 s/C) and the stage noise by less than 20 %, so most of the factor of two at ss is likely this sampling. The fix is to set the kick times from the period of a short free run ahead of the kicks (16 cycles, about 15 CPU s). In scratch runs on the fits of bench model's runs before CI it gave 3.75 ps at tt and 5.41 ps at ss (4.14 and 8.85 ps with the clusters). It changes a bench that gates rows, so it is not in this tree until bench model has run with it at every corner.

## Faults met while building the estimate

- With stage2 left free one frozen point (tt, stage1 at 7.554 mV) found an operating point with the stage2 stack's inner nodes near ±5e5 V and gave 200 ps. stage2 is held too.
- With the taps' loads in the frozen decks, ngspice found no operating point at one point (tt, code 39, point 6), because tspc2's dynamic nodes have no DC path. The loads stay in the kick transient and are left out of the frozen decks, where they add no noise into stage1.
- At ss, 125 °C, code 52, point 10 gmin stepping ended with branch currents of 1e19 A. Every node of the frozen decks now has a 1 TΩ shunt (ngspice's rshunt), whose noise is about nine orders below the stage's own.

Nothing in the ring has been resized for noise yet.
