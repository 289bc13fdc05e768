# Model: the 200 us ramp costs more per microsecond as it goes

The model with the controller through d_cosim ran 12 us in 9 CPU seconds and 20 us in 21 CPU seconds at typical, so the cost of each time point grows with the length of the run, and the 209 us heating ramp takes several CPU minutes (scratch runs of bench model, model only). The number of time points per microsecond stays the same (about 14,000), so the analysis takes no smaller steps. Storing the waveforms on a 1 ns grid (`.options interp`), starting the output late (`tstart`) and `esave none` left the cost unchanged.

Cause: not found. Memory use and system time grow with the run, which points at data that ngspice keeps for every event.

Fix: none yet. The bench runs the ramp as one transient and prints its CPU time, and the ramp is the largest item of the model runs.
