# The ring's own phase noise above its budget

The ring's share of the jitter budget is 2.5 ps (architecture, Model). Bench model estimates it from 24 charge kicks into stage1 in one transient at the 8 GHz code (the ring fed from a current source at the fitted ring current, taps loaded by tspc2 and dcc) and from .noise of the current into stage1 at 12 frozen points of the cycle, with the other two stage nodes and vpl held (lecuro/ring_noise.py). The free-running phase noise is high-passed by the fitted loop and integrated from 10 kHz to 125 MHz.

In the CI run of 2b1cc6c the ring gives 3.75, 5.41 and 3.16 ps at tt, ss and ff. The mirror that sets vpl is counted with the current noise, not here. Nothing in the ring has been resized for noise yet.

## The kicks fell in five clusters of phase

The kicks were first spaced 6.618 guessed periods apart. The guess is the model's frequency, and the ring in the kick run is about 0.3 % slower (125.77 against 125.38 ps at tt, 125.17 against 124.74 ps at ss), so each kick moved on by about 0.60 of a cycle, close to 3/5. The 24 kicks then fell in five clusters (at tt near 0.1, 0.3, 0.5, 0.7 and 0.9 of the cycle), and the sensitivity was interpolated across gaps of about 0.13 of a cycle. At ss the clusters sat 0.03 to 0.05 later, so the line from 0.16 to 0.32 crossed the steep edge of the sensitivity where the frozen points carry their largest noise (2e-11 to 4e-11 A/√Hz at 10 kHz). The mean sensitivity differed by only 16 % between tt and ss (-6.85e3 and -7.92e3 s/C) and the stage noise by less than 20 %, yet the ring gave 4.14 and 8.85 ps (3.38 ps at ff; bench model runs before CI).

The kicks are now spaced on the period of a short free run ahead of them (16 cycles, about 15 CPU s), which spreads them over the cycle.

## Other faults met while building the estimate

- With stage2 left free one frozen point (tt, stage1 at 7.554 mV) found an operating point with the stage2 stack's inner nodes near ±5e5 V and gave 200 ps. stage2 is held too.
- With the taps' loads in the frozen decks, ngspice found no operating point at one point (tt, code 39, point 6), because tspc2's dynamic nodes have no DC path. The loads stay in the kick transient and are left out of the frozen decks, where they add no noise into stage1.
- At ss, 125 °C, code 52, point 10 gmin stepping ended with branch currents of 1e19 A. Every node of the frozen decks now has a 1 TΩ shunt (ngspice's rshunt), whose noise is more than eight orders below the stage's own.
