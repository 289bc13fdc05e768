# Divider bench clocked by a tap the ring does not make

The divider bench fed tspc2 from a pulse with a slow rise (25 ps), a fast fall (10 ps) and 40 % duty behind 200 Ω. The ring's out1 tap at 18.3 GHz (ff_0p735v_m40c at 125 C, code current forced, tspc2 and the counter on out1) does the opposite: it rises in 4.6 ps and falls in 9.3 ps (20 to 80 %), is high for 58 % of the period, and is driven by a 2-fin PMOS and a 3-fin NMOS rather than a stiff source. The stand-in therefore tested neither the tap's edges nor its drive into tspc2's clock input.

A first replacement, a trapezoid on the buffer input, could not give both the fall time and the duty, because the real stage node rises in two slopes with a plateau near 0.38 V. When that waveform began at mid-rail, the bench at ss with temp=-40 also found no operating point.

Fix: the bench now traces the stage 1 node over one period (21 points, scaled to each run's period and vdd, starting at its low level) into a copy of the tap buffer. At 18.35 GHz it gives a tap with 58.8 % duty, 4.8 ps rise and 9.2 ps fall against the ring's 58.2 %, 4.6 ps and 9.3 ps. An offset on the stage node cuts the tap's high phase to about 40 % for the 14 GHz run.
