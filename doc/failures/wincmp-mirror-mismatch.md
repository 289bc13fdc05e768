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

The edges without mismatch were 0.638 and 0.362. These group decks started from their operating point; the aid now starts from zero with three warm cycles (see attempt 3). The precharge and set-reset rows are at the resolution of the fine pass (0.002). The whole cell with every device drawn was not rerun with this aid; the groups add up to 0.041 and 0.057 (root sum of squares), and the earlier staircase runs of the whole cell gave 0.050 and 0.066.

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


## Outcome

No change in the cells. Attempt 3 cuts the edge spread by a factor of three to four but misses 0.012, its gain run at ff_0p735v_m40c breaks the centre limit, and bench bands at tt_0p70v_25c, -40 °C stopped with no operating point for the evaluating sweep at code 31 (sweep_-40_31_alone_evaluating, even with its transient fallback, /tmp/runs-mirror/bands_tt_va), so no band row was measured. That is a circuit fault of attempt 3 at -40 °C, still to be found, most likely in the deep stacks' internal nodes. Its spread at ss and ff and the centre figure as drawn at ff were not run.

The next steps follow from the table. The input mirrors want more length than width: the spread of a mirror in moderate inversion falls with the stack depth, while the headroom between the tail node and wa sets the depth (136 mV is left at 8 deep and a 40 µA tail). Stacks of 12 at half the width, or wa and wb taken into wincmp through a cascode that holds the fineamp's window copies at a fixed drain voltage, would buy the rest. The latch pairs (0.011 to 0.013 at 2 fins) need a separate group run at 8 and 4 fins before they are counted as done. The fineamp's window copies reach 0.008 only with 200 fins a side, and the tail pair that keeps their sixth of the tail then needs a check of its ring centre at 5 µA when hot.
