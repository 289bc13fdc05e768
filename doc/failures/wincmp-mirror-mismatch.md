# Window edges under mismatch: wincmp's input mirrors and the fineamp's window copies

The phase budget leaves σ(δx) = 0.012 for the window edges' share error from the wincmp and fineamp output mirrors together. We measure it over the 12 fixed seeds of the mismatch draws (10 mV on one fin over the square root of the fin count). Two design aids do this. benches/aid/wincmp_mismatch.py runs wincmp alone from ideal window currents (4.5 µA in all, the window current near code 31) on a share staircase, one step a reference cycle, clocked by ref at 45 % duty behind 200 Ω, with a coarse pass (0.01 a step) and a fine pass (0.002 a step) about each edge. Its σ is the rms of the twelve edge errors about the edge without mismatch. benches/aid/fineamp_mismatch.py gives the fineamp's output devices their draws and reads the window share wa/(wa + wb) at vfilt = vrep (x = 0.5, where x(1 - x) is 0.25 against 0.233 at the edges).

## Where the spread comes from

Device groups of wincmp as drawn (single 4-fin slvt diodes, 7 and 12-fin copies, 2-fin latch pairs), each group alone taking its draw, at tt_0p70v_25c, 25 °C, schematic (runs in /tmp/runs-mirror/wc_base, one folder a group):

| Group (devices) | high edge σ | low edge σ | worst single seed |
|---|---|---|---|
| input mirrors (M1, M2, M7, M8, M33, M34) | 0.039 | 0.055 | -0.088 high, -0.102 low |
| latch pairs (M11 to M14, M37 to M40) | 0.011 | 0.013 | -0.022, +0.028 |
| cascodes (M9, M10, M35, M36) | 0.0033 | 0.0028 | 0.008 |
| precharge (M15 to M18, M41 to M44) | 0.0008 | 0.0013 | 0.002 |
| set and reset inverters, set-reset latches, output drivers | 0.0014 | 0.0013 | 0.002 |

The edges without mismatch were 0.638 and 0.362. These group decks started from their operating point; the aid now starts from zero with three warm cycles (see attempt 3). The precharge and set-reset rows are at the resolution of the fine pass (0.002). The groups add up to 0.041 and 0.057 (root sum of squares). The whole cell as drawn with every device drawn, run again with the aid as it is now, gave σ 0.046 (high) and 0.063 (low), worst -0.100 and -0.114, about edges of 0.638 and 0.362 (/tmp/runs-wincmp/wc_base_tt25, tt_0p70v_25c, 25 °C, schematic); the earlier staircase runs of the whole cell gave 0.050 and 0.066. The group runs were not repeated with the present aid.

The fineamp's output devices as drawn (tail pair 200 fins a side, window copies 40 fins a side) gave a window share error of σ 0.019 (worst -0.044) and a ring share error of σ 0.026, at tt_0p70v_25c, 25 °C, 14 µA tail, vrep 82 mV (fineamp_mismatch.py on the cell netlists of run /tmp/runs-mirror/gain_tt25_base, schematic). Only the window copies M37 and M38 move the window share, and they must stay in weak inversion to copy the tail pair's ratio, so fins are the only remedy there: 2 × 1.58 mV of threshold over nU_T near 30 mV gives the 0.019.

So the input mirrors are the main term, in the middle of moderate inversion at these currents (their spread is 8.5 mV of combined threshold against about 50 mV per unit of log current ratio), then the fineamp's window copies and the latch pairs. The set and reset inverters carry nothing, so the estimate in the first version of this note (0.015 or more from the rest of the comparator) pointed at the wrong devices: the rest is the latch pairs.

## Attempts

1. Input mirrors with 128 times the fins in rvt (512, 896 and 1,536), latch pairs of 8 and 4 fins, wincmp alone. The edges gave σ 0.018 and 0.018 with only 8 and 7 of 12 seeds tripping inside the ±0.04 staircase (earlier scratch runs mc_big_tt, schematic), so that σ is a low estimate. Far wider devices stay in weak inversion, where a threshold step costs the most current.

2. Input mirrors as stacks of 16 slvt devices of 4, 7 and 12 fins, latch pairs of 8 (NMOS) and 4 (PMOS) fins, fineamp tail pair of 1,000 fins and window copies of 200 fins. The stacks run near strong inversion, but they lift wa and wb to 0.34 V at a 40 µA tail, while the larger tail pair, deeper in weak inversion, lowers the tail node by 40 mV to 0.366 V. The window copies were then left 24 mV of drain voltage, out of saturation, and the window current fell from 6.3 to 4.4 µA (operating point at tt, 25 °C, /tmp/runs-mirror/op_v1 against op_base, schematic). Not carried further.

3. Stacks of 8 slvt devices of 16, 28 and 48 fins (a quarter of the current density of the single 4-fin diode, times eight in length), the same latch pairs and the same fineamp. At a 40 µA tail wa sits at 0.228 V and the tail node at 0.364 V, so the window copies keep 136 mV (op_va, tt, 25 °C). Stacks of 4 gave 0.201 V (op_vc) and stacks of 16 of the same width 0.262 V (op_vb).

Attempt 3 gave wincmp's edges σ 0.0153 (high) and 0.0121 (low), worst -0.022 and +0.020, about edges without mismatch of 0.622 and 0.378, at tt_0p70v_25c, 25 °C (/tmp/runs-mirror/wc_va_tt25, schematic, deck started from zero with three warm cycles, since the operating point of the many-instance deck failed). That is three to five times better than as drawn, but above 0.012 for wincmp alone, before the fineamp's window copies are added. The same stacks also moved both edges 0.016 inward of the 0.638 and 0.362 they had. The spread at ss_0p665v_125c and ff_0p735v_m40c was not run.

Bench gain with attempt 3 (schematic, both temperature ends):

| run | g_least | g_most | centre_error_ns |
|---|---|---|---|
| tt_0p70v_25c as drawn (/tmp/runs-mirror/gain_tt25_base) | 0.962 | 1.218 | -0.044 |
| tt_0p70v_25c (/tmp/runs-mirror/gain_tt_va) | 1.000 | 1.233 | -0.043 |
| ss_0p665v_125c (/tmp/runs-mirror/gain_ss_va) | 0.997 | 1.244 | -0.030 |
| ff_0p735v_m40c (/tmp/runs-mirror/gain_ff_va) | 0.993 | 1.230 | -0.059 |

The gain rows are met at every corner, but the centre error at ff_0p735v_m40c, 125 °C is -0.059 ns, outside ±0.05. It is the ring share's centre at the 5 µA tail (the window share's centre is within 0.001 ns there), so the 1,000-fin tail pair is the likely cause: at 5 µA it carries about 2 nA a fin. The same figure as drawn at ff was not run, and at tt_0p70v_25c, 125 °C it was -0.044 as drawn and -0.043 with attempt 3.

With attempt 3 the fineamp's window share error fell to σ 0.0088 at x = 0.5, worst -0.020 (fineamp_mismatch.py on the cell netlists of run /tmp/runs-mirror/gain_tt_va at 25 °C, vrep 82 mV, schematic), about 0.008 at the edges. Together with wincmp's 0.015 and 0.012 that is about 0.017 (high edge) and 0.015 (low edge), the best figure reached, against the 0.012 the budget allows.


Attempt 3 was not kept. It cuts the edge spread by a factor of three to four but misses 0.012, its gain run at ff_0p735v_m40c breaks the centre limit, and bench bands at tt_0p70v_25c, -40 °C stopped with no operating point for the evaluating sweep at code 31 (sweep_-40_31_alone_evaluating, even with its transient fallback, /tmp/runs-mirror/bands_tt_va), so no band row was measured. That is a circuit fault of attempt 3 at -40 °C, still to be found, most likely in the deep stacks' internal nodes. Its spread at ss and ff and the centre figure as drawn at ff were not run.

## The cell as drawn: reference figures for a new sizing

A sizing is kept only if it holds what the cell gives today. The aid's --interface runs the fineamp into wincmp at a 40 µA tail with vfilt at vrep, --decision steps the share 0.01 to either side of each edge every cycle and reads the delay from ref at mid-rail to the flag at mid-rail, and --seeds 0 gives the edges without mismatch. As drawn (runs in /tmp/runs-wincmp, schematic):

| Corner | wa at 40 µA, -40 °C (V) | tail node (V) | window copies' headroom (V) | edges at -40 °C | edges at 125 °C | op_failures at -40 °C |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.2118 | 0.3853 | 0.174 | 0.638, 0.362 | 0.640, 0.360 | 0 of 10 |
| ss_0p665v_125c | 0.2250 | 0.3532 | 0.128 | 0.636, 0.364 | 0.638, 0.362 | 0 of 10 |
| ff_0p735v_m40c | 0.2010 | 0.4162 | 0.215 | 0.638, 0.362 | 0.642, 0.358 | 0 of 10 |

The window current was 3.3 µA a side in these operating points (if_base_tt, if_base_ss, if_base_ff), the edges come from nom_base_*, and the operating points from opcheck runs op_base_tt, op_base_ss and op_base_ff. At ff_0p735v_m40c, 125 °C the edges are already 0.012 from 0.63 and 0.37. The flags' decision time at ff_0p735v_m40c, -40 °C, 4.5 µA window current, was 170.5 ps on average and 176.6 ps at most with trapezoidal integration (dec_base_ff_m40), and 168.7 and 174.7 ps with first-order gear (dec_base_ff_m40_euler).

## Attempts after the first three

Every figure below is from runs in /tmp/runs-wincmp at tt_0p70v_25c, 25 °C, schematic, with the whole cell drawn, unless the attempt says otherwise. Sizings were tried as scratch netlists of wincmp (the aid's --cell), each made from the schematic with the change; the run folders carry the scratch names a4 to a11.

4. Stacks of 8 slvt devices of 40, 70 and 120 fins (the drawn 4:7:12 at ten times the fins, eight deep, so the current density per fin and length is that of the 4-fin diode), latch pairs of 8 (NMOS) and 4 (PMOS) fins. wa sat at 0.2088, 0.2217 and 0.1982 V (tt, ss, ff, 40 µA, -40 °C, if_a4_*), below today's at every corner. The edges gave σ 0.0156 (high) and 0.0126 (low), worst -0.026 and -0.022, but the edges without mismatch moved inward to 0.618 and 0.382 (wc_a4_tt25). With only the mirrors drawn, and then only the latch pairs, the coarse pass (0.01 steps, fine pass not run) gave about 0.008 at each edge for each (wc_a4_tt25_mirrors, wc_a4_tt25_latch). A stack averages its devices' draws the way one long device would: a 1 mV step on any one of the eight moved the copy's current by 0.31 to 0.44 %, and on all eight by 2.97 % (char/stack.sp).

5. Single slvt devices of 64, 112 and 192 fins on source resistors of 17, 9.71 and 5.67 kΩ (4:7:12 in fins and in conductance), latch pairs of 8 and 4 fins. The resistor drop takes the gate voltage that the width saves, so wa stays below today's (0.2035, 0.2220 and 0.1874 V at tt, ss and ff, if_a9_*), and at about 2.8 µA the degeneration (gm R near 2) should cut each mirror's threshold error about threefold. Note that lecuro's mismatch draws give the resistors no spread. The edges without mismatch came out at 0.622 and 0.378 (nom_a5_tt25), and they turned out to follow the capacitance on the in_a nodes closely: 0.25 fF on in_a_hi and in_a_lo gave 0.632, 0.5 fF gave 0.642, 1 fF 0.658, and an 80-fin device held off 0.650. With 0.25 fF the coarse pass gave σ 0.015 and 0.017 (wc_a7_tt25, fine pass stopped). Three variants stopped with "timestep too small" in trapezoidal runs without mismatch: latch pairs of 16 and 8 fins, and the same mirrors at 128, 224 and 384 fins on 20 kΩ, or at 96, 168 and 288 fins on 19 kΩ with 0.35 fF.

6. Attempt 5 with the cascodes M9, M10, M35 and M36 as 4-fin rvt devices instead of 12-fin lvt, and no added capacitance. in_a and in_b then sit low enough that the cascodes stay saturated until the latch fires, so the copies' drains no longer load p and q: the edges without mismatch came back to 0.632 and 0.368. The edges gave σ 0.0131 (high) and 0.0140 (low), worst -0.026 and +0.024 (wc_a9_tt25), the best figure reached. One draw at a time in this cell: +5 mV on latch NMOS M11 (8 fins) moved the high edge by -0.008, and +5 mV on latch PMOS M39 (4 fins) the low edge by -0.002. The NMOS pair (σ 5 mV of difference at 8 fins) is therefore the largest term left, next to the mirrors. With 8-fin rvt latch NMOS the same step moved the edge by -0.006, but the edges without mismatch fell inward to 0.622 and 0.378; with 32-fin lvt NMOS it moved it by -0.010 (σ 2.5 mV there, so about 0.005), with edges of 0.628 and 0.372. At ff_0p735v_m40c, -40 °C the edges without mismatch were 0.628 and 0.372, and the flags' decision time was 250.3 ps on average and 261.4 ps at most (dec_a9_ff_m40), 47 % slower than as drawn, against the 20 % allowed. The whole-cell spread was σ 0.0133 and 0.0134 (worst +0.020 and -0.022) at ss_0p665v_125c, 125 °C, about edges of 0.652 and 0.348 (wc_a9_ss125), and σ 0.0143 and 0.0159 (worst -0.030 and +0.028) at ff_0p735v_m40c, -40 °C, about 0.628 and 0.372 (wc_a9_ffm40). The edges at ss, 125 °C are 0.022 outside 0.63 and 0.37.

7. Mirrors of 96, 168 and 288 fins on 19, 10.86 and 6.33 kΩ, the rvt cascodes of attempt 6, latch pairs of 32 (NMOS) and 8 (PMOS) fins. wa sat at 0.2019, 0.2211 and 0.1851 V (if_a10b_*), and the edges without mismatch at 0.632 and 0.368. The whole-cell spread never finished: both halves of the coarse pass stopped with "timestep too small" (57 and 45 ns in, at state_n_hi and reset_lo, wc_a10b_tt25), and so did the coarse pass with first-order gear (wc_a10b_tt25_euler) and the decision deck without mismatch at ff_0p735v_m40c, -40 °C, with either integration (dec_a10b_ff_m40, dec_a10b_ff_m40_euler). Attempt 6's mirrors with these latch pairs stopped in the fine pass without mismatch as well, and so did attempt 7 with 4-fin latch PMOS, at tt_0p70v_25c, 25 °C (nom_a11_tt25) and in the decision deck at ff_0p735v_m40c, -40 °C (dec_a11_ff_m40).

## Outcome

No change in the cell. The best spread of wincmp alone is attempt 6's, σ 0.0131 and 0.0140 against 0.013, with wa below today's at every corner and the edges without mismatch at 0.632 and 0.368 at tt_0p70v_25c, 25 °C. It misses 0.013 at ss and ff too, moves the edges at ss_0p665v_125c, 125 °C out to 0.652 and 0.348, and slows the flags' decision at ff_0p735v_m40c, -40 °C by 47 %. Its edges at the other corners and temperatures, its operating point at -40 °C and bench bands were not run, because it had already missed. Attempt 7, sized to meet 0.013 by estimate, does not run through ngspice near an edge, and a cell that stops a transient in a slow decision would stop the project's trapezoidal loop decks as well.

What is left: the latch NMOS pair moves its edge by 0.0016 to 0.002 for each mV, and the pair can't grow past 8 fins until we know why larger pairs stop the simulator in slow decisions (the set-reset stage and the flag outputs, where the 4 fF load cured an earlier stop, are the first place to look). Letting p and q fall further before the latch engages would cut that figure, because the edge error is the pair's difference over the fall. The in_a nodes set the edges to 0.04 a femtofarad once the cascodes leave saturation before the decision, so wider copies need cascodes that stay saturated through it. Attempt 6 did that with 4-fin rvt cascodes but decided 47 % slower at ff, -40 °C, and which of its changes costs the time was not separated. The source resistors need a matching estimate of their own before they are counted on, because the draws leave them out. Stacks of 12 at half the width were not tried. The fineamp's window copies reach 0.008 only with 200 fins a side, and the tail pair that keeps their sixth of the tail then needs a check of its ring centre at 5 µA when hot.
