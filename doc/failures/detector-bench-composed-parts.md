# Detector bench from short parts: start charge, ripple and the cost of a decision

The detector bench now composes each seed's window edges from three parts (the filter level against
delay, the window share against the level, and the share at which each flag flips) and runs the whole
chain only on the worst composed seed. Three faults of the first version and one tool limit are
recorded here, with the runs at tt_0p70v_25c, schematic, 2 seeds, under /tmp/dev, unless a section
names another corner.

## The first reference edge came 1 ns in

Both clocks are low before the first reference edge, so the XNOR output sits at its high level and
charges the filter for that whole time. With the first edge 1 ns in, the first cycle's mean of vfilt
lay 3.4 mV above the start beyond what its settling carried (run level_undrawn_45_1000 of run1, start
74.92 mV, cycle means 78.33, 76.55, 75.40, 74.63 and 74.12 mV, settled 73.05 mV). Whole-chain runs of
three and four cycles then gave different edges for the same seed and delay (45 % duty, fine_hi, set
at 1.4358 ns after four cycles and clear after three). The first edge now comes 0.1 ns in. The settled
levels did not move (to 1 uV at every delay of runs 3 and 4), because Aitken's extrapolation had
already taken the extra charge out; only the short runs that start settled were wrong.

## Each run must start on its ripple

vfilt ripples by about ±5 mV and vrep by ±1 mV in each reference cycle, so a run started at the cycle
mean moves by the ripple's offset at that phase in its first cycle (about -3 mV on vfilt in run3).
The ripple's phase follows the feedback delay for both nodes, since the replica sees fb against a high
input. The runs without mismatch now record each node's offset at the start of its last cycle, at
every delay, and every later run starts at its level plus that offset. In run4 a seed's level run then
sat within 0.05 mV of its settled level from the first cycle, and no whole-chain run read a flag
that changed between its last two decisions (four of them did in run3).

## A search within one run stopped ngspice

A bisection that moves vfilt after each decision (ngspice's stop, alter and resume) would need about
nine decisions an edge. ngspice stopped at the first resume in every variant tried ("Too many
iterations without convergence", then "Timestep too small" at node ref 4 ps after the stop, with or
without the alter, with trapezoidal or first-order gear integration, and with vfilt behind 1 kOhm and
230 fF), while the same commands ran on an RC circuit. The scans therefore hold a ladder of levels
that is densest about each static threshold, with a second scan across a bracket wider than 0.8 mV.

## The cost of a decision

wincmp's decision stops ngspice with "timestep too small" at node ref unless ref's pwl keeps corners
4 ps apart for 400 ps after it rises, growing by at most about 10 % a corner (every variant of
tolerance, gmin, rshunt, iteration limit, integration method and 0.5 to 2 fF more on ref stopped at
the same 1.111 ns with gaps growing threefold). A cycle of the flip scan with the fineamp driving
wincmp cost 1.0 CPU s and one of wincmp alone 0.42 s, and both seeds of run1 and run2 read the same
decision at every level either way, so the scan runs wincmp from sources that give the currents of
the seed's own fineamp sweep at each level.

## At ff, -40 °C after the fineamp was resized

In the CI run of 021c72a the bench stopped at ff_0p735v_m40c: a level deck of the cells without
mismatch found no operating point (gmin and source stepping failed, "singular matrix" at an inner
node of a window-copy stack). The same deck found one with vfilt started 1 mV higher or 2 mV lower,
so a run whose operating point fails now starts vfilt 1 mV up, then 1 mV down, then 2 mV up, and the
bench prints how many runs it nudged (6 of them at ff in run det_ff5). A level run settles from
there by Aitken's extrapolation, and a whole-chain run carries about 0.45 mV of it into its last
decision. The next run (det_ff4) stopped in a flip scan that every way of running stopped ("timestep
too small" at node ref with trapezoidal and first-order gear integration at a 40 ps limit); the same
deck ran through with a 10 ps limit either way and with second-order gear, so a 10 ps limit is the
last way. Run det_ff5 then gave lock_phase 0.5926 ns at ff in 853.6 CPU s.

## CPU of the ways of running

In the CI run of eb4ff1e the bench took 674, 486 and 932 CPU s at tt, ss and ff, most of it in the
flip scans (296, 151 and 347 s) and the level runs (214, 216 and 246 s). Every scan and whole-chain
deck of that run was run again by hand with ref's corners growing 1.1 a corner (scratch runs, same
decks otherwise). At tt the growth of 1.1 stopped 15 of the 28 scans and 7 of the 13 whole-chain
runs, at ff 27 of 29 scans, and wherever it ran through, every flag read the same as in the recorded
run. Evenly spaced corners cost 2.5 times as much for a scan (seed_03's first scan at tt, 21.4
against 8.6 CPU s) and 1.4 times for a whole-chain run (10.8 against 7.9 s), while most scans that
stopped did so in their first or second decision, 0.6 to 4 CPU s in. The bench gave up the growth of
1.1 for a kind of run after its first two stops, which at tt were both seed_01's scans, so every
later scan ran with evenly spaced corners. For the scans a way is now given up only when its stops
reach two and outnumber twice the runs it ran through.

The same rule for the whole-chain runs (run det_ff) tried 1.1 on all 13 of them at ff: it stopped 8,
5 to 12.7 CPU s in, and the whole chain took 312 CPU s against 218 s for the unchanged bench (run
det_ff_base), so the whole chain keeps the old rule.

First-order gear at a 40 ps limit is no longer among the ways. It stopped every run that evenly
spaced corners had stopped at ff (search_seed_11_3 and the whole-chain runs at 607 and 612 ps in the
CI run and in det_ff_base, and the scan of det_ff4 above), and the 10 ps limit then ran each of them
through.

With these changes (runs det_ff2, det_tt2 and det_ss2, schematic), every figure the bench prints
other than CPU and the count of runs that ran again was the same as in the CI run at all three
corners, and so were the chain lines, with lock_phase at 0.5372, 0.5310 and 0.5926 ns.

| corner | CPU s, CI run of eb4ff1e | unchanged bench here | this bench here | scans, unchanged and this | whole chain, unchanged and this |
|---|---|---|---|---|---|
| tt_0p70v_25c | 674 | 882 (det_tt_base) | 819 | 368, 329 | 193, 179 |
| ss_0p665v_125c | 486 | not run | 518 | not run, 160 | not run, 77 |
| ff_0p735v_m40c | 932 | 899 (det_ff_base) | 891 | 354, 360 | 218, 235 |

This machine's load moved between runs: the level runs, which no change touches, took 287 and 275 s
at tt and 276 and 247 s at ff in the unchanged and the changed run. The scans' own costs give the
saving best: in det_tt (the same rule for scans) the growth of 1.1 ran 13 scans through, which saved
about 60 CPU s of scans at tt against evenly spaced corners. At ff the bench took 891 CPU s against
899 s unchanged, within the load's spread, and the saving there is the gear runs that no longer run
(a scan and two whole-chain runs in det_ff_base). At ss nothing stopped, so nothing changed. None of
this brings a corner under 600 CPU s on this machine.

Two costs stay. A whole-chain deck spends 3.9 CPU s on its operating point at ff (1.3 s at tt, 1.0 s
at ss), and every rerun of a stopped deck finds the same one again, because ngspice can't take an
operating point over exactly. At ff six runs found no operating point from their start and ran again
nudged (level_undrawn at 470, 1430 and twice at 250 ps, level_seed_11_45_900 and the whole chain at
401 ps), about 30 CPU s of failed attempts. A level run also goes 0.1 ns past its last averaged
cycle, through ref's next rising edge, about 2 % of its time steps.
