# More cdac legs: no operating point for the core at -40 °C

To even the band steps, the cdac went from 32 legs per output (eight segment bases and three binary mantissa legs in each segment) to 64 (a base and seven step legs in each segment, or a plain thermometer of 64 legs). With that change, bench opcheck at tt_0p70v_25c, -40 °C found no operating point for the whole core at codes 40, 48 and 63, where every code had passed before (run `opcheck`, schematic, with the plain thermometer; the run was stopped after these decks). Dynamic gmin, true gmin and source stepping all failed, and the transient operating point stopped at node ref.

Scratch decks at tt, -40 °C, code 40, search set (the opcheck deck with only the cdac subcircuit changed, schematic; the decks are not kept):

| cdac in the core | Legs per output | Operating point |
|---|---|---|
| Before the change, two devices in series | 32 | found |
| The same, with 32 more legs per output held off (10 fins, two in series, switch gate at vdd) | 64 | none |
| Thermometer of 64 legs, four in series | 64 | none |
| The same, two in series | 64 | none |
| The same, decode removed and the switch gates tied to the rails | 64 | none |
| Only the 41 legs that conduct at code 40, switches shorted | 41 | none |
| Those 41 legs merged into one leg of the same fins | 1 | found |
| Segment bases and step legs (the cdac as committed), four in series | 64 | none |
| The same, two in series | 64 | none |
| The same, with a 1-fin nmos keeper from vdd on the lowest node of each switched leg, or on every node of its stack | 64 | none |

Every circuit in the table has the same DC solution as one that converges, and no node in it lacks a DC path once vbp is below vdd. The keepers, which give every stack node a path even with the mirror devices off, did not help. The failure follows the number of legs on vbp, not any one node. At 25 °C the committed cdac converged by source stepping after both gmin steppings failed.

The slower DC convergence also costs time. Bench centres runs 64 operating points of bias, cdac, fineamp and ring, and each needed dynamic gmin stepping, so the bench took 692 to 924 CPU s a run (runs `centres_ends` and `centres_tt`).

With the committed cdac (segment bases and step legs), bench opcheck at -40 °C fails once at tt (code 40, search set) and once at ss (code 0, search clear), where before it failed twice at ss alone (code 63). The table is in the opcheck run record.

The added legs also cost CPU. Bench loop at tt took 1,758 CPU s (fit 237 s, settling 751 s, ten cycles 769 s, run `loop_tt`, schematic), against 786 to 824 s a corner before, on a machine shared with other runs.

Bench centres at ff, -40 °C found no operating point for bias, cdac, fineamp and ring at code 63 (codes 0 to 62 converged), with a singular matrix at the ring's first stage driver (M15), so that run gave no figures (run `centres_ends`).

Cause: not found. Fix: none yet. The cold operating point of the core stays on `signoff/pending` with review case L1, now at tt as well as ss. Fewer legs would help both, for example two devices in series, or tail legs shared by two codes, each at the cost of some rounding in the steps.

## Base current of the first ladder

The first ladder assumed that four devices in series carry 1/1.8 of the current per fin of two. The currents deck of bench centres at tt, -40 °C measured 0.111 µA per fin, 1/2.12 of two in series, so code 0 came out 15 % low (run `centres`, stopped after that deck). The base went from 410 to 488 fins, which puts the ring currents back where the two-device cdac had them.

## Outcome

The ladder itself met its aim in every run that finished: steps between band centres of 1.640 to 1.847 % at tt, 25 °C, 1.718 to 1.880 % at ss, -40 °C, 1.554 to 1.736 % at ss, 125 °C and 1.498 to 1.721 % at ff, 125 °C, a range f(63)/f(0) of 2.95 at tt, 25 °C, and a tail of 0.192 to 0.201 of the coarse current (bench centres, runs `centres_tt` and `centres_ends`, schematic). Because of the cold operating point, the missing ff, -40 °C figures and the loop bench's CPU, which would have put CI past its time, the change was not taken, and the cdac stays as it was before (eight segments of a base and three binary mantissa legs, two devices in series). A ladder with fewer legs on vbp is the next thing to try.
