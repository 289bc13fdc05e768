# Loop bench: no longer step at the fast corner

We tried to make bench loop cheaper by letting its time step grow past 2.4 ps, with a capacitance at ref standing for the route from the on-die buffer. At ff_0p735v_m40c every band run at a longer step stopped with "timestep too small" at node ref, and at the other corners the ring's frequency moved with the step. The bench keeps its 2.4 ps step with plain trap.

All runs are schematic. The bench run of this tree (run `loop_base`) gave the reference figures and the CPU split below. The step trials are copies of its band decks with only the step, the integration method, a capacitor at ref ({20f*cscale} or {50f*cscale}) or a tolerance changed, run 9 ns each in scratch folders named after the deck (for example `tt39_s36_c20`, code 39 at tt with a 3.6 ps step and 20 fF). Frequencies are the bench's own measure (mean period of clk_out from 4 ns on).

| Corner | Open-loop CPU | Lock CPU | Whole bench |
|---|---|---|---|
| tt_0p70v_25c | 392 s (2 probes, 4 band runs) | 1,374 s | 1,766 s |
| ss_0p665v_125c | 292 s (2 probes, 3 band runs) | 1,332 s | 1,624 s |
| ff_0p735v_m40c | 323 s (2 probes, 3 band runs) | 1,403 s | 1,726 s |

ngspice stays on the 2.4 ps limit throughout (3,786 time points for 9 ns) and takes about four Newton iterations a point. Device evaluation is 88 % of the analysis time, so the cost follows the number of iterations, and only fewer time points can cut it.

| Deck | Step and method | At ref | Band centre | Transient iterations |
|---|---|---|---|---|
| tt code 39 | 2.4 ps trap | none | 7.94820 GHz | 14,938 |
| tt code 39 | 2.4 ps trap | 20 fF | 7.94821 GHz | 14,937 |
| tt code 39 | 3.6 ps trap | 20 fF | 7.94819 GHz | 10,985 |
| tt code 39 | 4.2 ps trap | 20 fF | 7.93732 GHz | 9,970 |
| tt code 39 | 4.8 ps trap | 20 fF | 7.95309 GHz | 9,103 |
| tt code 39 | 2.4 ps gear | 20 fF | 7.93201 GHz | 15,254 |
| tt code 39 | 3.6 ps gear | 20 fF | 7.90342 GHz | 11,956 |
| ss code 51 | 2.4 ps trap | 20 fF | 8.03608 GHz | 14,269 |
| ss code 51 | 3.0 ps trap | 20 fF | 8.03352 GHz | 11,986 |
| ss code 51 | 3.6 ps trap | 20 fF | 8.03042 GHz | 10,240 |
| ss code 51 | 4.8 ps trap | 20 fF | 8.02290 GHz | 8,188 |
| ff code 31 | 3.0 ps trap | none or 20 fF | stopped at 6.135 ns | |
| ff code 31 | 3.6 ps trap | 20 fF or 50 fF | stopped at 2.130 ns | |
| ff code 31 | 4.8 ps trap | 20 fF | stopped at 2.120 ns | |

The capacitor at ref does not change the band centre, and it does not change the ff stop either: with and without it the run stops at the same time point after the same number of iterations. Each stop comes 0.28 to 0.30 ns after the reference has fallen. A copy of the 3.6 ps deck stopped 4 ps before the failure shows where it starts. The refbuf output (a) grows by a factor of 10 to 14 a step, from 0.2 µV to 2.8 mV over the last four steps, and it drags the mixer node xd and ref behind it. So ngspice names ref, but the unstable node is a, behind refbuf, where no capacitance at ref can reach. The cause inside refbuf and the mixer at -40 °C was not found.

Gear moves the band centre by -0.2 % at 2.4 ps and by -0.56 % at 3.6 ps, and it does not save iterations. Looser abstol (1e-10) or vntol (1e-5) at 3.6 ps did not cut the iterations either (10,949 and 10,771).

Whole bench runs at tt and ss with a longer trap step and no capacitance at ref (runs `loop_tt_s36`, `loop_ss_s36` and `loop_ss_s30`) show what the step does to the lock figures. At ss the settled delay moves by 16 ps at 3.6 ps, more than we would accept for a figure that should not move, and no step that runs brings a corner to 1,000 CPU s (the nearest is 1,160 s at ss with 3.6 ps). CPU times on this shared machine vary by about 10 % between identical runs (75.2 to 84.5 s for four runs of the tt code 39 deck at 2.4 ps that took the same 14,938 iterations).

| Figure | tt 2.4 ps | tt 3.6 ps | ss 2.4 ps | ss 3.0 ps | ss 3.6 ps |
|---|---|---|---|---|---|
| start_code | 39 | 39 | 51 | 51 | 51 |
| start_code_f_ghz | 7.9482 | 7.9482 | 8.0361 | 8.0335 | 8.0304 |
| settled_delay_ns | 1.0239 | 1.0230 | 0.7556 | 0.7628 | 0.7715 |
| worst_delay_move_ps | 0.080 | 0.119 | 0.942 | 0.965 | 1.135 |
| port_duty_pct | 48.67 | 48.74 | 48.72 | 48.80 | 48.92 |
| power_mw | 1.6380 | 1.6393 | 1.3237 | 1.3241 | 1.3245 |
| spur_250_dbc | -37.83 | -37.85 | -46.64 | -46.62 | -46.60 |
| spur_500_dbc | -44.65 | -44.67 | -53.87 | -53.82 | -53.79 |
| open_loop_cpu_s | 392.1 | 271.1 | 291.6 | 233.3 | 206.4 |
| lock_cpu_s | 1374.0 | 1049.3 | 1332.1 | 1133.1 | 953.8 |

A lock run that ends once it has settled would not help ss either. Over the delays of run `loop_base`, the lock test (ten steady cycles, moves under 2 ps) first passes at 100.9 ns at tt and 88.9 ns at ff, with settled delays 7.7 ps and 2.7 ps short of the 180 ns figure, but only at 168.9 ns at ss.

Fix: none in the bench. The 180 ns lock run at 2.4 ps stays, and the CPU cost stays on the pending list. A longer step first needs the growth at the refbuf output at ff to be understood.
