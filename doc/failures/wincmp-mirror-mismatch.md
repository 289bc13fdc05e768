# wincmp's window edges under mismatch: larger input mirrors are not enough

The window edges must move by σ(δx) = 0.008 or less for wincmp's part of the phase budget. We measured them over the 12 fixed seeds of the mismatch draws (10 mV on one fin over the square root of the fin count, on every transistor of wincmp and nothing else). Each seed is one deck of wincmp alone at tt_0p70v_25c, 25 °C: two instances with the same draw, each fed wa and wb from a share staircase (4.5 µA in all, the fine amplifier's window current at code 31, one share step per reference cycle), clocked by ref at 45 % duty behind 200 Ω. The edge is the share between the last decision on one side and the first on the other. The current sources are ideal, so the fine amplifier's own share error is left out. These are scratch runs (mc_new_tt and mc_big_tt, 24 decks, schematic).

| wincmp | high edge, mean and σ | low edge, mean and σ | step |
|---|---|---|---|
| as drawn (4-fin slvt diodes, 7 and 12-fin slvt copies, 2-fin latch) | 0.638, σ 0.050 | 0.360, σ 0.066 | 0.01 |
| diodes and copies 128 times the fins in rvt (512, 896 and 1,536), latch pairs 8 and 4 fins | 0.649, σ 0.018 | 0.348, σ 0.018 | 0.005 |

The window current is only about 2.25 µA a side, so the mirrors run in weak inversion, where a 10 mV threshold step is some 40 % of the current at -40 °C, and by that estimate the mirrors as drawn give a spread near 0.05, about what the seeds gave. The second row is worse than it looks: only 8 and 7 seeds of 12 tripped inside its ±0.04 staircase, so its σ is a low estimate. By the same estimate, 128 times the fins cut the mirrors' own part to about 0.006, so the rest of the comparator (latch pair, cascodes, set and reset inverters) carries 0.015 or more.

Outcome: no change in the cell. Meeting 0.008 needs a breakdown of the comparator's offset by device, then the larger mirrors with a latch sized to match, rechecked for the window edges in bench bands. Not done yet.
