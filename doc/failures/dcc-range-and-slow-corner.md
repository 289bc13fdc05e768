# Duty-cycle corrector range set by absolute delay

The dcc in the tree moves the duty of the ring tap through one binary bank of pull-up and pull-down legs on a node with 80 fF. Its range at 8 GHz is about 21 % at typical (33.7 to 55.1 %), not the planned 30 %, and at ss_0p665v_125c its step grows to about 1 % a code. The range is an absolute delay on one node, so it follows device speed and capacitor spread rather than the period. With one bank a wide range and steps below 0.5 % can't both be had, because the curve of delay against leg strength bends at its ends. A second bank in series gave 32 % but 0.7 % steps, and it was not monotonic at codes 31 to 32.

## Planned fix

The range should be a share of the period. The ring's frequency follows the current into ictl, so an edge delay made by a ramp whose current is mirrored from ictl follows the period too. The dcc gains an ictl port for this (`.subckt dcc in ictl dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 out vdd vss`), which the core wires to the ring's ictl net.

The design that came closest has two ramp stages in series, each a precharged node discharged by an NMOS current mirrored from ictl through a switch and then sensed by an inverter. Stage A delays the tap's one edge and stage B the other, and the port's high time grows by the difference of the two delays. The code switches NMOS gate capacitors on each ramp node, binary weighted from a 1-fin unit. A capacitor is on when its plate is low, so stage A has its capacitors on for the code's zeros and stage B for its ones. The delay of a ramp is the charge between the precharge level and the sense threshold over the current, and that charge adds up unit by unit, so the steps stay even whatever the current does along the ramp. Each plate is driven by an inverter of half its capacitor's fins, which keeps the same time constant on every bit.

| Device | Fins | Reason |
|---|---|---|
| input inverters (three) | 2/3, 2/3, 4/5 | the tap sees the 2/3-fin input it had before |
| ramp mirror, one a stage, nmos_slvt | 17 | sets the step near 0.4 % of the period, 1.36 fF on ictl for both at typical |
| ramp switch, nmos_lvt | 8 | small drop beside the mirror |
| precharge, pmos_lvt | 16 | the node must return to vdd before the next ramp, 4 fins left it at 0.59 V at ss |
| capacitor units, nmos_slvt | 1, 2, 4, 8, 16, 32 | one code is one fin |
| fixed capacitor on stage B, nmos_slvt | 36 | puts the port near 50 % at code 32 |
| sense and output inverters | 2/2, 3/4 | |
| plate drivers, two a bit | half the bit's capacitor fins, at least 1 | |

The ring's own devices on ictl (the diode and the load mirror) load it with 4.10 fF at typical, 0.273 V, so the two ramp mirrors add a third to that (small-signal gate capacitance at 1 GHz).

## Attempts

Each attempt is a schematic in its run folder, netlisted by xschem and run through `benches/aid/dcc_curve.py` with the cdac's tail joined to its coarse current (so tt code 39 and ss code 52 ran at 8.54 GHz). The figures are the port duty at codes 0, 32 and 63, from runs in /tmp/runs-dcc.

| Run | Change | tt | ss |
|---|---|---|---|
| a1 | PMOS ramps: 8-fin 4-stack sources from a PMOS diode fed by an 8-fin stacked mirror on ictl, 8-fin switch, 4-fin reset, 1-fin pmos_slvt capacitor unit, inverter sense | no output, the ramp never reached the threshold | not run |
| a2 | mirror and sources 16 fins | 27.9, 41.3, 52.4 | not run |
| a3 | sources 32 fins, switches 16 | 37.8, 41.4, 44.7 | not run |
| a4 | a2 with a 46-fin fixed capacitor on stage A | 41.1, 53.1, 64.9 | 36.4, 53.5, 70.9 |
| a5 | a2 sensed by an rvt NMOS with a current-source load, as the ring's stage | 19.3, 40.8, 57.1 | stopped at code 0, 33.4 at 32, 58.1 at 63 |
| a6 | NMOS ramps, 26-fin stacked mirror on ictl, 4-fin precharge | 25.1, 40.3, 52.5 | 19.4, 31.7, 42.2 |
| a7 | a6 with a 36-fin fixed capacitor on stage B | 32.0, 45.5, 57.6 | 21.3, 31.9, 41.5 |
| a8 | a7 with a 16-fin precharge | 36.0, 53.9, 71.4 | 26.8, 47.9, 67.4 |
| a9 | a8 with one 17-fin mirror a stage | 39.0, 51.3, 63.2 | 31.6, 45.7, 59.3 |
| a11 | a9 with 18-fin mirrors (at tt code 35 and ss code 48, 8 GHz) | 39.4, 50.7, 61.6 | 33.0, 45.5, 57.4 |

Two checks of the tracking at ff_0p735v_m40c followed, with four codes each. With a8's stacked mirror, at cdac code 27 (8.12 GHz) the dcc's output ran 11.6, 55.7 and 75.8 % at codes 0, 32 and 63 and the port stopped at code 0 (1.8 %), so the stacked mirror tracks no better than the single one. In a10, a9 with its sense inverters at 1 nmos_lvt and 4 pmos_lvt fins so that the ramps end near the NMOS threshold, the dcc's output ran 40.9, 50.2 and 59.3 % at tt code 39 and 37.7, 51.2 and 64.1 % at ff code 10 (6.09 GHz), so the range at ff was 1.44 times that at typical against 1.41 times for a9, and ff code 27 found no operating point.

The PMOS ramps (a4 and a5) had 1.45 to 1.5 times the range at ss that they had at typical at the same frequency. In a1 at typical the node between the 4-stack sources and the switch fell to 0.32 V during the ramp, which left the sources 0.38 V against the 0.44 V their diode takes, so they were likely out of saturation, and more so at the lower supply of ss. NMOS ramps mirrored straight from ictl have the headroom, and at ss their range came out 0.8 times that at typical at the dcc's output. The driver then widens the duty swing at ss by about 1.6 times, because its output does not reach the rail when the pulses are short (a7, code 31: 40.5 % at the dcc's output, 31.5 % at the port, peaking at 0.52 V). At ss the port is therefore more sensitive to the dcc code than at the other corners, and it sits below 50 % at code 32.

## Full curves of a9

The schematic of a9 is kept as benches/aid/dcc_ramp_a9/dcc.sch (cell dcc, with the ictl port). Netlist it with the project's xschemrc and pass the netlist to benches/aid/dcc_curve.py with --dcc.

Every curve steps through all 64 codes in one transient (runs a9/code35, code48, code27 and code10). The dcc output is the duty at the dcc's own output, ahead of the driver.

| Corner | cdac code | Ring | Port at codes 0, 32, 63 | Reach down, up | Port step | dcc output at 0, 32, 63 | dcc output step | dcc power |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 35 | 8.003 GHz | 39.28, 51.30, 62.84 % | 12.01, 11.54 % | 0.362 to 0.397 % | 40.30, 51.07, 61.42 % | 0.322 to 0.351 % | 0.061 mW |
| ss_0p665v_125c | 48 | 8.022 GHz | 32.73, 46.12, 58.88 % | 13.39, 12.76 % | 0.400 to 0.440 % | 40.26, 49.03, 57.33 % | 0.265 to 0.280 % | 0.051 mW |
| ff_0p735v_m40c | 27 | 8.125 GHz | 38.61, 53.27, 67.40 % | 14.66, 14.13 % | 0.429 to 0.501 % | 38.14, 52.53, 66.26 % | 0.413 to 0.490 % | 0.080 mW |
| ff_0p735v_m40c | 10 | 6.086 GHz | 37.87, 52.92, 67.37 % | 15.06, 14.45 % | 0.457 to 0.486 % | 37.34, 52.35, 66.73 % | 0.457 to 0.484 % | 0.060 mW |

Every curve is monotonic. The dcc's own steps are even to within 9 % at typical and 6 % at ss, so the bend of the port curve there comes from the driver. At ff the steps scatter by about 0.03 % from one code to the next, alternating, probably from edges interpolated on a 1 ps time step, so the largest ff step is known to about that. As a share of the period, the dcc's mean step at ff is 1.33 times and at ss 0.81 times the mean step at typical, and that spread is what fails. At ff the largest step, 0.501 % at codes 4 to 5 and 61 to 62, is at the 0.5 % limit, while at typical the reach above code 32 is 11.54 %, short of 12 %. A range that meets 12 % at typical gives about 0.52 % steps at ff. The ramps mirror the ring's input current, but the ring's period is not set by that current alone, and at ff_0p735v_m40c the ramps take a larger share of it.

With a9 as the load on out2, the ring ran at 8.5451 GHz at tt code 39 (dcc code 32), against 8.5446 GHz with the tree's dcc in the same deck, a change of 0.006 % (runs ringcheck_a9 and ringcheck_old). The tree's dcc gave 37.74, 49.02 and 61.99 % at codes 0, 32 and 63 in that deck, with a step of -0.04 % from code 31 to 32 and 0.43 mW.

## Range traded for step

a11 lowers the step by widening both mirrors from 17 to 18 fins, which scales every ramp delay by about 17/18 (the mean step at typical fell by 0.94 times). The aid ran the full curve at each corner at 8 GHz, nominal (runs in /tmp/runs-dcc2/a11).

| Corner | cdac code | Ring | Port at codes 0, 32, 63 | Reach down, up | Port step | dcc power |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 35 | 8.004 GHz | 39.44, 50.75, 61.57 % | 11.31, 10.82 % | 0.340 to 0.375 % | 0.061 mW |
| ss_0p665v_125c | 48 | 8.022 GHz | 33.04, 45.52, 57.40 % | 12.48, 11.88 % | 0.374 to 0.407 % | 0.051 mW |
| ff_0p735v_m40c | 27 | 8.125 GHz | 38.89, 52.66, 65.95 % | 13.77, 13.29 % | 0.401 to 0.470 % | 0.079 mW |

Every curve is monotonic and the largest step at ff is 0.470 % (codes 61 to 62). The price is range at typical, 10.82 % above code 32 against the 12 % asked as a least, which is 1.18 % short. Mismatch was not run on a11. On a9 the seeds raised the largest ff step by up to 0.052 % over its nominal 0.501 %, so a11 at ff may exceed 0.5 % on some seeds.

## Mismatch on a9

The twelve fixed seeds drew the whole netlist (bias, cdac, ring, tspc2, dcc and driver) at ff_0p735v_m40c, cdac code 27, with the code stepped through the pairs 0 to 1, 15 to 16, 31 to 32, 47 to 48 and 61 to 62 only (runs a9_seeds_ff). The draw on the ring moved its frequency from 7.57 to 8.65 GHz. Seeds 01 and 06 found no operating point, so they count as failed. Every measured pair rose with the code.

| Seed | Ring | Largest step | At codes |
|---|---|---|---|
| 02 | 8.385 GHz | 0.511 % | 0 to 1 |
| 03 | 8.335 GHz | 0.511 % | 0 to 1 |
| 04 | 8.647 GHz | 0.553 % | 0 to 1 |
| 05 | 8.324 GHz | 0.514 % | 31 to 32 |
| 07 | 7.687 GHz | 0.489 % | 31 to 32 |
| 08 | 7.571 GHz | 0.491 % | 0 to 1 |
| 09 | 7.983 GHz | 0.493 % | 61 to 62 |
| 10 | 8.603 GHz | 0.530 % | 0 to 1 |
| 11 | 7.576 GHz | 0.471 % | 47 to 48 |
| 12 | 8.346 GHz | 0.499 % | 0 to 1 |

Five of the ten seeds that ran exceed 0.5 %, so the step at ff needs room for mismatch as well as for the spread between corners.

## Operating point of the core at -40 °C

The bench opcheck solves the whole core's operating point at ten points (cdac codes 0, 21, 40, 48 and 63, each with search set and clear), with the dcc and the trim at code 32. With main's dutydet (zero and trim ports) in the core, a9 failed one point at ff_0p735v_m40c, -40 °C in the bench's own run (code 63, search clear, run opcheck_a9_merged in /tmp/runs-dcc2). With the earlier dutydet the same bench had failed it at codes 21 and 40. The bench's ten decks from that run were then rerun by hand with each variant of the dcc put into the run's cells.spice, at ff and, with headers written in the same way, at tt_0p70v_25c and ss_0p665v_125c at -40 °C (runs in /tmp/runs-dcc2/diag). The table counts the points that solved, out of ten.

| Run | dcc in the core | ff | tt | ss |
|---|---|---|---|---|
| a9 | as it stands | 9 (63 clear failed) | 7 (40 set, 48 set and clear) | 9 (21 set) |
| a12 | a9 without its capacitor devices | 9 (40 clear) | 9 (40 clear) | not run |
| a13 | a9 with both mirror gates on vss | 8 (40 set, 63 set) | not run | not run |
| a14 | a12 and a13 together | 9 (48 set) | not run | not run |
| a15 | a14 with the switches' sources on vss | 0 | 0 | 0 |
| a16 | five inverters from in to out (2/3, 2/3, 4/5, 2/2 and 3/4 fins), nothing else | 10 | not run | not run |
| a17 | a9 with its 2/3-fin input inverter driving s and the other two removed | 2 | 3 | 6 |
| a18 | a15 without the wire capacitors on sa and sb, so each ramp stage is a plain 8/16-fin inverter | 10 | not run | not run |
| a19 | a18 with a9's capacitor devices | 8 (40 set, 63 clear) | not run | not run |
| tree's cell | with an unused ictl port | 10 | 10 | 10 |

a13 and a14 leave sa and sb with no DC path while the switches are off, and a15 leaves them with only their wire capacitors (the solver reported a singular matrix at sa and sb), so these rows say little about the ramps themselves. a12, a18 and a19 are the clean tests.

Every failure follows one pattern. Dynamic gmin stepping, true gmin stepping and source stepping fail in turn, and the transient operating point then stops with "timestep too small", at ref in 49 of the 61 failing decks and at vdd or one of the dcc's code inputs in the rest. Each failing log warns of a singular matrix during gmin stepping, at internal nodes of the dcc's capacitor devices or plate drivers and of the dutydet's trim capacitors, but such warnings also appear in passing runs, including 13 of the tree's cell's 30. The failing points move with small changes anywhere in the dcc. With a9's logic alone (a18) the core solves at every point at ff, and either the capacitor devices (a19) or the mirrored ramp current (a12) brings failures back, so both take part. The mechanism is not found, and with it no fix in the cell. The tree's cell and a plain chain of five inverters (a16) also solve at every point.

## What stays open

The cell in the tree is unchanged, because a9 does not pass every check.

- The range must track the period more closely between ff and typical. The largest port step at ff is now 1.35 times the mean step above code 32 at typical, and it must come down to 1.29 times for 12 % at typical with 0.5 % steps, or to 1.03 times for 15 %. a11 keeps every step at 0.47 % or less without mismatch, and reaches 10.82 % at typical.
- The whole core's operating point at -40 °C fails at one to three of the ten points a corner with a9 in the core (see above), while the tree's cell passes all thirty. The cause is not found, so the cell can't go in until it is.
- The 6 GHz codes at tt and ss were not run with a9, nor were the seeds run over every code.
- The bias at ff_0p735v_m40c found no operating point in the aid's deck at cdac code 26, without the dcc as well, so 8 GHz at ff runs at code 27.
