# Model fit: CPU time of the block decks

The fit took 674 to 864 CPU s a corner (bench model at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, schematic). Most of it went to operating points that ngspice found only by gmin stepping, to the detector transients at a 2 ps step, and at ff_0p735v_m40c to the 64 cdac decks at -40 C (3 to 8 s each). What we tried, and what came of it, is below. The figures come from scratch copies of that run's decks unless a run is named.

## cdac currents: what did not work

| attempt | result |
|---|---|
| `.nodeset` of all 306 nodes from the previous code (tt, 25 C, code 31) | 713 Newton iterations against 812, still with gmin stepping. The first Newton step gives nan. |
| more direct iterations (itl1 = 300 and 1000) | never converges without stepping, and costs more |
| `gminfactor` = 2, 3 or 100 | at most a third less CPU at ff, -40 C (26.6 s to 18.4 s for six codes) |
| source stepping alone at -40 C (tt and ff) | fails with nan at every node, then ngspice's transient operating point runs for about 60 s and fails too |
| DC sweep of the code with each bit ramped over 16 points (tt, 25 C) | 282 CPU s, ngspice fell back to gmin, source and transient stepping on the way, and code 63 came out 22 % off |
| one transient through all codes, 1 ms or 1 us a code, backward Euler | stopped without an error message at the first code change (35 time points), although the log ends with the echo after the analysis |

Cause: the transistor model has no limiting of the Newton step, so a code bit that moves by vdd from the last solution sends the device currents to nan. Every method that starts from a neighbouring solution meets that at the bits that change.

## cdac currents: the fix

Source stepping alone converges in about 120 iterations (0.3 s at typical, 25 C) where gmin stepping takes 700 (1.4 s). It does so at 25 and 125 C (all 63 held-vbp codes at ss_0p665v_125c, 125 C, in 12 CPU s, within 2e-5 of the fresh operating points), but not at -40 C. Below 25 C the deck therefore starts at 25 C, and a DC sweep of the temperature in 5 C steps carries the solution down with a few iterations a step. At ff_0p735v_m40c, -40 C this took 0.6 to 0.8 s a code against 3 to 8 s, and the currents agreed with the fresh operating points within 3e-6 (six codes). A result that did not come from a completed source stepping is never used: the code runs again as a fresh operating point, and so does the rest of that temperature.

## Share deck at cold

With the detector at a 5 ps step, vrep at typical, -40 C came out 3 uV lower (79.800 against 79.803 mV). The share deck then found no operating point with wincmp in precharge. ngspice lost the bias core (node core_p1) after gmin, true gmin and source stepping and its 10 us transient operating point, which cost 300 CPU s, and the deck ran again with wincmp evaluating (run fitonly_a of the fit alone). With vbp held by a source instead of the bias, that deck converged at all three corners, but at ff_0p735v_m40c, -40 C with vrep 8 uV lower (90.081 mV) it failed in turn at node xcdac16.code0_b, while the deck with the bias converged there in 26 CPU s (run fitonly_b and a scratch copy of its deck).

Cause: not found. The operating point of this deck at -40 C hangs on vrep to a few microvolts, and it converged in the earlier runs by chance. The cdac bit inverters and the bias core are where Newton gives up.

Fix in the fit: every deck cuts ngspice's transient operating point to 1 ps, and a log that shows it counts as a failed deck, because that answer is not an operating point. A failed attempt then costs tens of seconds, not hundreds. The share deck tries precharge and evaluation with the bias, and then both again with vbp held at the level that the bias gave in the first currents deck at that temperature. With vbp held, the shares at -40 C came within 0.0012 mV in centre and 0.02 % in width of the decks with the bias, at all three corners (scratch copies with the vrep of the earlier run).

## Rejected for accuracy

These were checked on the waveforms of the bench model run, without new decks.

| change | largest effect |
|---|---|
| detector run of 16 ns, the three windows 4 ns earlier | filter pole +12.7 % and filter_high +1.9 % (ss, 125 C) |
| share sweep at 4 mV | fine_width up to +0.97 % (ss, -40 C) |
| share sweep at 6 mV | fine_width up to +2.1 % |
| ring run of 2.5 ns | frequencies within 0.04 %, but the cubic's upper coefficients moved by up to 1.6 % |
| bias run of 6 us | bias_tau_fast +0.33 % at ss, 125 C (8 us: +0.09 %). A 7 us run had a quarter fewer time points than the 10 us run but took as much CPU at typical (58.5 against 59.7 s), since most of it goes to the short steps after en and bias_fast change. |
