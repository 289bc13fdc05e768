# Fineamp input offset

An offset of the fineamp referred to its input moves both window edges together, 12.5 ps for each millivolt, and the phase budget leaves it 2.6 mV σ with the window copies included. The fineamp turns vfilt - vrep into a current through R4 against a common current of vrep/(2 R3), so every current error in the path from the follower sources to the diodes is an input offset. With R4 = 2 R3 the common current times R4 is about vrep (82 mV at typical), so 1 % of current error between the two sides is about 0.4 mV at the input. As drawn, the devices on that path have 2 to 16 fins and run in weak or moderate inversion at a few microamps, so each side carries 4 to 7 mV of threshold spread, which is most of the offset.

## Measurement

benches/aid/fineamp_mismatch.py sweeps vfilt over vrep ± 45 mV in 0.25 mV steps for thirteen fineamps side by side, the undrawn cell and one for each of the 12 seeds of lecuro/mismatch.py, with the gain bench's tail source, ring input and wincmp as loads. One device group takes its draw at a time (`--group`). A seed's offset is the vfilt - vrep at which its window share wa/(wa + wb), or its ring share, equals the undrawn cell's share at vfilt = vrep. The aid prints the rms over the seeds and the worst seed in mV, and the share error at vrep. With `--op` it prints the undrawn cell's wa, wb, tail node voltage and ring share at vfilt = vrep with 5, 14 and 40 µA tails.

Window share as drawn, tt_0p70v_25c at 25 °C, 14 µA tail, vrep 81.57 mV (the gain bench's in-line deck rerun at 25 °C), schematic, run /tmp/runs-fineamp/base:

| Group | σ (mV) | Worst seed (mV) |
|---|---|---|
| follower sources M20, M21, M24, M25 | 7.73 | +11.18 |
| followers M22, M23 | 6.35 | +11.76 |
| diodes M32 to M34 | 5.16 | +10.46 |
| follower mirrors M26 to M29 | 4.59 | +10.51 |
| window copies M37, M38 | 2.73 | -6.28 |
| whole fineamp | 12.47 | +25.23 |

The ring share gives the same figures for the first four groups, 12.79 mV σ (worst +27.84 mV) for the whole cell, and nothing for the window copies. The signs are those of vfilt - vrep at the matching point, the opposite of the sign in the mismatch paragraph of Lecuro architecture, section Loop equations, whose magnitudes this run reproduces.

## Sizing that reaches the budget

Every device from the reference followers to the diodes (M8 to M34) has 32 times its fins, and R3 and R4 a 32nd of their resistance (312.5 Ω and 650 Ω). The current in each branch grows with its fins at the same density, so node voltages, g and gm/C hold, and the threshold spread falls by the square root of the area. The window copies are stacks of three slvt devices of 128 fins, about the current of one 40-fin device with nine times the area. M32, the diode common to both sides, has 272 fins rather than 256, which lifts va and the tail node by about 2 mV. C1 is 48f rather than 50f for the larger followers' gate load. The tail pair, the low diodes and the ifine mirror are as drawn in attempt 3, and attempt 6 gives the low diodes' lower pairs 32 fins instead of 48 for the ring share's centre when hot.

Window share with this sizing (attempt 3 below), same conditions, on the cell netlist of run /tmp/runs-fineamp/gain_a3_tt_0p70v_25c at 25 °C (folder /tmp/runs-fineamp/a3):

| Group | σ (mV) | Worst seed (mV) |
|---|---|---|
| follower sources | 1.26 | -1.90 |
| followers | 1.08 | +2.05 |
| diodes | 0.92 | +1.86 |
| follower mirrors | 0.81 | +1.90 |
| window copies | 0.96 | +1.72 |
| whole fineamp | 2.30 | +5.20 |

The ring share of the whole cell is 4.33 mV σ (worst +8.37 mV). Most of it is the output devices (tail pair, low diodes and ifine mirror, 3.59 mV), which the window edges do not see. The supply current of the aid's operating deck (fineamp, tail source and the ring's coarse source) is 1.41 to 2.31 mA over the corners and temperature ends against 0.46 to 0.65 mA as drawn, about 0.9 mW more at typical.

## Attempts

Hold conditions for keeping a sizing: bench gain at the three corners (g_least at least 0.95, g_most at most 1.3, centre_error_ns within ±0.05 ns), the second pole at most 120 MHz at ff, -40 °C and not much below today's at ss, opcheck at -40 °C with no failure at each corner, wa and wb within ±10 % of today's with 5, 14 and 40 µA tails, and the tail node at 40 µA and -40 °C no lower than today's.

The cell as drawn already misses two of them. Bench gain at ff_0p735v_m40c gives centre_error_ns -0.0605 at 125 °C, the ring share's centre with a 5 µA tail (run /tmp/runs-fineamp/gain_base_ff_0p735v_m40c), and the second pole is 231 MHz at ff, -40 °C (the scratch AC deck below and bench loop's fit, run /tmp/runs-fineamp/loop_a3_ff, since the input network is unchanged there).

Scratch runs put a variant of the fineamp subcircuit into copies of the gain bench's run folders (/tmp/runs-fineamp/exp/NAME). The figures for window currents, tail node and pole below come from the aid's `--op` deck and a small AC deck from vfilt to ifine with the same loads and a 14 µA tail.

1. Front end ×32, window copies three of 120 fins in series (exp/n32w3, tt, 25 °C): whole 2.31 mV σ, groups 1.26, 1.08, 0.92, 0.81 and 1.00 mV. wa fell 8 % at tt, -40 °C with a 5 µA tail (0.415 against 0.451 µA), because the stack carries a little less than one 40-fin device.
2. Window copies three of 125 fins, C1 48f (exp/a2): wa within -6.6 % to +0.6 % at tt and ss, but the tail node at ss, -40 °C and 40 µA was 359.21 mV against 359.24 mV as drawn, so it failed the tail node condition.
3. As attempt 2 with window copies of 128 fins and M32 of 272 fins, the sizing above (schematic). Every condition except the two that the cell as drawn misses:

| Corner, temperature | g_least | g_most | centre_error_ns | run |
|---|---|---|---|---|
| tt, -40 °C | 1.057 (1.057) | 1.248 (1.218) | -0.016 (-0.004) | gain_a3_tt_0p70v_25c |
| tt, 125 °C | 0.969 (0.962) | 1.164 (1.151) | -0.043 (-0.044) | gain_a3_tt_0p70v_25c |
| ss, -40 °C | 1.028 (1.024) | 1.261 (1.230) | -0.009 (-0.004) | gain_a3_ss_0p665v_125c |
| ss, 125 °C | 0.962 (0.961) | 1.188 (1.172) | -0.028 (-0.029) | gain_a3_ss_0p665v_125c |
| ff, -40 °C | 1.067 (1.061) | 1.242 (1.212) | -0.018 (-0.007) | gain_a3_ff_0p735v_m40c |
| ff, 125 °C | 0.975 (0.959) | 1.149 (1.138) | -0.059 (-0.061) | gain_a3_ff_0p735v_m40c |

Figures as drawn are in parentheses (runs gain_base_*). The window share's g rises by up to 3 % because the stacked copies have a steeper subthreshold slope. opcheck at -40 °C gives op_failures 0 at all three corners (runs opcheck_a3_tt, opcheck_a3_ss and opcheck_a3_ff). Window currents (wa = wb) and tail node, as drawn and with attempt 3 (aid `--op` on the gain runs' netlists, /tmp/runs-fineamp/a3/op_check.out):

| Corner, temperature | wa at 5 / 14 / 40 µA, as drawn (µA) | wa, attempt 3 (µA) | tail node at 40 µA, as drawn / attempt 3 (mV) | pole, as drawn / attempt 3 (MHz) |
|---|---|---|---|---|
| tt, -40 °C | 0.451 / 1.227 / 3.305 | 0.437 / 1.196 / 3.258 | 385.27 / 387.29 | 167.9 / 168.2 |
| tt, 125 °C | 0.442 / 1.174 / 2.803 | 0.420 / 1.119 / 2.683 | 441.98 / 445.08 | 157.7 / 157.2 |
| ss, -40 °C | 0.448 / 1.221 / 3.229 | 0.452 / 1.239 / 3.296 | 359.24 / 361.02 | 126.2 / 127.2 |
| ss, 125 °C | 0.436 / 1.138 / 2.546 | 0.428 / 1.121 / 2.512 | 420.35 / 423.14 | 118.5 / 118.8 |
| ff, -40 °C | 0.459 / 1.245 / 3.394 | 0.422 / 1.154 / 3.196 | 410.23 / 412.51 | 231.1 / 229.8 |
| ff, 125 °C | 0.450 / 1.202 / 3.031 | 0.412 / 1.104 / 2.802 | 462.33 / 465.77 | 215.7 / 213.6 |

The window currents stay within -8.6 % to +2.1 % of the cell as drawn. Bench loop on this sizing is in the section below.

4. Attempt 3 with window copies of 132 fins, the ifine copy's lvt pair (M41b, M41c) at 47 fins against 48 to pull the ring share down by 0.01, and the input network changed to 43k into a 400-fin lvt PMOS gate capacitor held from vdd (M44, in place of C1). The scratch pole was 114.9 to 120.1 MHz at all six corner and temperature ends, because the gate capacitance is larger where the supply is higher and the threshold lower, which offsets the spread of the resistor, while 16k into a capacitor gave 231 MHz at ff, -40 °C against 118 MHz at ss, 125 °C. Bench gain at tt_0p70v_25c gave g_least 0.927, the ring share at x = 0.63 with a 40 µA tail at 125 °C, because the trim moves that point further out on the share curve where it flattens (run gain_a5_tt_0p70v_25c). opcheck at tt, -40 °C gave no failure (opcheck_a5_tt).
5. Attempt 4 without the trim and with the low diodes' lvt pairs (M39 to M41, b and c) at 24 fins instead of 48, which raises the diode voltage and brings the ring share at vrep at ff, 125 °C with a 5 µA tail from 0.534 to 0.524 (scratch). Window share 2.30 mV σ (folder /tmp/runs-fineamp/a6), but the ring share's own spread rises from 4.33 to 5.06 mV with the smaller lower pairs. Bench gain passed at tt (0.954 to 1.238, centre -0.042) and ff (0.962 to 1.238, centre -0.048), and failed at ss: g_least 0.942 at -40 °C and 0.936 at 125 °C (ring share at 40 µA), and centre_error_ns +0.052 and +0.061, both the in-line window share (runs gain_a6_*). opcheck gave no failure at any corner (opcheck_a6_*). The smaller lower pairs raise the low diodes' voltage at every current, so at ss, -40 °C and 40 µA the tail pair's drains sit higher, wa rises to 6.9 % above the cell as drawn (2.1 % with attempt 3) and the ring share's slope at x = 0.5 falls to 6.76 /V against 7.28 /V as drawn (scratch).

6. Attempt 3 with the low diodes' lvt pairs (M39 to M41, b and c) at 32 fins instead of 48, the best sizing reached (schematic). The window share is as in attempt 3 (2.30 mV σ, worst +5.20 mV) and the ring share is 4.75 mV σ, 4.03 mV of it from the output devices (folder /tmp/runs-fineamp/b32). Bench gain:

| Corner, temperature | g_least | g_most | centre_error_ns |
|---|---|---|---|
| tt, -40 °C | 1.050 | 1.247 | -0.015 |
| tt, 125 °C | 0.964 | 1.164 | -0.034 |
| ss, -40 °C | 0.998 | 1.261 | -0.009 |
| ss, 125 °C | 0.956 | 1.188 | -0.023 |
| ff, -40 °C | 1.063 | 1.242 | -0.017 |
| ff, 125 °C | 0.970 | 1.149 | -0.047 |

(runs gain_b32_*). The ring share's centre at ff, 125 °C with a 5 µA tail is now inside ±0.05 ns, with little room, and so is g_least at ss, 125 °C. opcheck at -40 °C gives op_failures 0 at all three corners (opcheck_b32_*). The window currents are within -7.4 % (ff, 125 °C, 5 µA) and +4.4 % (ss, -40 °C, 40 µA) of the cell as drawn, and the tail node at 40 µA and -40 °C is 387.62, 361.55 and 412.83 mV at tt, ss and ff, above the figures as drawn (/tmp/runs-fineamp/exp/b32_op_check.out). The input network is that of attempt 3, so the scratch pole is again 230 MHz at ff, -40 °C and 119 MHz at ss, 125 °C.

The in-line centre error at ss comes from the input network, not from the sizing. The in-line deck at ss_0p665v_125c, 125 °C on attempt 5's netlist gave the window share's centre at +0.061 ns with 43k and the PMOS capacitor, -0.040 ns with 43k and a 42f capacitor, and -0.006 ns with 16k and 48f (scratch runs exp/q0, q1 and q2). The filter level at quadrature moved by up to 2 mV against vrep, in opposite directions for the two capacitors, while the DC drop across R1 from the gate leakage of the PMOS capacitor was under 20 µV. The filter node sees less of the capacitor at the reference frequency behind the larger resistor, and the mechanism was not pinned down further.

## Bench loop on attempts 3 and 6

Bench loop ran once at ff and at ss on each of attempts 3 and 6 (runs /tmp/runs-fineamp/loop_a3_ff, loop_a3_ss, loop_b32_ff and loop_b32_ss, schematic, 959 to 1,009 CPU s each). The loop locks in all four. Figures as drawn from the Results table of the Lecuro README are in parentheses where it has them.

| Figure | ff, attempt 3 | ff, attempt 6 | ss, attempt 3 | ss, attempt 6 |
|---|---|---|---|---|
| fit_fineamp_pole_mhz | 231.3 | 231.4 | 119.2 | 119.2 |
| fit_filter_pole_mhz | 24.35 | 24.35 | 9.49 | 9.49 |
| spur_250_dbc | -31.22 (-31.22) | -31.28 | -43.68 (-43.77) | -43.73 |
| spur_500_dbc | -37.14 (-37.33) | -37.20 | -52.82 (-53.58) | -52.85 |
| power_mw | 3.116 | 3.116 | 1.959 | 1.959 |
| agree_phase_step_pct | 15.36 (14.07) | 14.07 | 2.43 (4.58) | 3.08 |
| agree_band_step_pct | 19.39 (17.97) | 19.46 | 6.58 (9.09) | 7.18 |
| fine_gain_at_lock | 1.295 | 1.290 | 1.244 | 1.239 |

The fitted pole at ss is where it was as drawn (about 120 MHz), and at ff it still misses 120 MHz. agree_band_step at ff is within 0.6 % of its 20 % row. The model bench, which prints the phase margin, was not run.

## Outcome

Attempt 6 is in the cell. It meets the offset budget with 2.30 mV σ for the window share (worst seed 5.2 mV) and passes bench gain, opcheck, the window currents and the tail node at every corner. Its only miss is the second pole at ff, -40 °C (231 MHz against at most 120 MHz), which the cell as drawn misses by the same amount, and that stays on the pending list (fineamp_pole). The model bench and bench loop at tt ran first in the CI run that took the cell.

What stays open:
- The second pole needs an input network whose pole holds from ss to ff without moving the filter level in line. The PMOS gate capacitor gives a flat pole, so the in-line shift with the larger resistor is the part to understand.
- With attempt 6 the output devices (tail pair, low diodes and ifine mirror) give 4.03 mV σ on the ring share. The ring share does not move the window edges, but it sets where the loop sits inside the window.
- The mixer and refbuf offsets (0.8 mV σ) and wincmp's share errors at each edge are outside this cell.
