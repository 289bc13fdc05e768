# Model bias: time step too small at en

In the CI run of ba0143f, bench model stopped at ff_0p735v_m40c in cold start cold_28_0 (ratio 28, start phase 0.125) with "Timestep too small" 44.26 ns in, at the implicit equation of the bias model (node xmodel.nbias). en and bias_fast had reached vdd about 30 ps before, and the bias level had just left zero (0.5 mV). The other eleven cold starts and the ramp at that corner, and every run at tt and ss, went through.

The bias model switched its target and its time constant with hard thresholds on en and bias_fast at vdd/2. Both are now smooth over about a tenth of vdd (a tanh of width 0.05 vdd), the time constant as a rate between 1/tau_slow and 1/tau_fast, so the equation is continuous where the controller's outputs cross. The same deck, run by hand from the CI run folder with the new model, ran to its end at 6 µs (4.4 s user CPU). We did not trace the stop further inside ngspice's step control.

The fine amplifier's search switch and the oscillator's enable still use hard thresholds; neither has stopped a run so far.
