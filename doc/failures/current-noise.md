# Low-frequency noise of the ring current

A type-I loop passes a relative error δ of the ring current below f_c as static output phase, with a flat gain of N·π·I_ring/(g·I_tail), about 665 rad at 8 GHz at typical (design review of the lock phase, J1). This note gives the first measurement of that source with each device group split out (lecuro/current_noise.py).

## Measurement

One operating-point .noise run holds bias, cdac at the 8 GHz code, and the fineamp with vfilt = vrep. vfilt is driven through 34 kΩ (the filter cell's resistance from x to vfilt at the replica level, tt, 25 °C), written noiseless because its noise belongs to the in-band filter row. The ring is present with stage1 held at half the supply and stage3 at ground, so that the first load stack conducts and M15 is off. M14's drain is brought out of a copy of the ring subcircuit and its current is read through a 0 V source and an H source of gain 1. ngspice gives each device's spectrum in the noise1 plot when the noise command has a points-per-summary argument, and the devices sum to onoise_spectrum within 1 % or the run is rejected. The sweep runs from 1 kHz to 1 GHz at 10 points a decade. Each density is divided by the load's DC current.

| Group | Devices |
|---|---|
| bias_core | the bias cell's devices other than R3 and R4 |
| bias_filter | R3 (vbp) and R4 (vbn) |
| cdac | every cdac device |
| fineamp | every fineamp device and the two diode loads on wa and wb |
| ring_mirror | ring M1 to M5, MD0 to MD3 and M8 (the off pull-up on vpl) |
| load_own | ring M11 to M14 and the other stages' devices (reported, not added to the current noise) |

The first estimate uses S_φ = (f0·κ)² S_δ / (f² + f_c²) from 10 kHz to 125 MHz at 8 GHz, with the flat gain f0·κ/f_c = 32·π·I_ictl/I_tail (g = 1) and f_c = 9.5 MHz at every corner.

## Figures

Schematic, cells as netlisted in this tree. Each row gives rms δ from 10 kHz to 10 MHz, then the first estimate in ps.

| Group | tt, 25 °C, code 39 | ss, 125 °C, code 52 | ff, -40 °C, code 30 |
|---|---|---|---|
| bias_core | 8.2e-5, 1.09 ps | 1.34e-4, 1.79 ps | 1.06e-4, 1.40 ps |
| bias_filter | 6.68e-4, 8.84 ps | 5.32e-4, 7.10 ps | 8.01e-4, 10.56 ps |
| cdac | 1.24e-4, 1.93 ps | 1.22e-4, 1.92 ps | 1.23e-4, 1.91 ps |
| fineamp | 8.2e-5, 1.28 ps | 8.8e-5, 1.37 ps | 7.5e-5, 1.18 ps |
| ring_mirror | 2.74e-4, 4.26 ps | 2.80e-4, 4.39 ps | 2.66e-4, 4.13 ps |
| current noise (first five) | 7.42e-4, 10.1 ps | 6.35e-4, 8.9 ps | 8.63e-4, 11.6 ps |
| load_own | 1.53e-4, 2.38 ps | 1.63e-4, 2.56 ps | 1.49e-4, 2.32 ps |

| Corner | vrep | Load | Coarse | Tail | ictl | Flat gain | CPU |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, 25 °C | 81.29 mV | 46.56 µA | 128.59 µA | 20.67 µA | 137.17 µA | 667 rad | 4.5 s |
| ss_0p665v_125c, 125 °C | 75.41 mV | 41.34 µA | 116.43 µA | 18.59 µA | 124.18 µA | 672 rad | 4.2 s |
| ff_0p735v_m40c, -40 °C | 90.20 mV | 50.27 µA | 136.62 µA | 22.07 µA | 145.80 µA | 664 rad | 3.2 s |

vrep and the 8 GHz code at each corner are the model bench's own fit figures (vrep_mv at the corner's temperature, band_code_32), from `signoff sim signoff/lecuro.toml model` runs in /tmp/runs/cnoise/tt, ss and ff. The ss and ff runs were stopped after their fits had printed, the tt run finished. The noise decks and tables (current_noise_CODE.txt) are in each run's spec/model/CORNER folder.

## What leads

The whole current noise at tt, 25 °C agrees with the review's J1 figure (7.4e-4 rms from 10 kHz to f_c against 7.5e-4, 10.1 ps against about 10 ps), but its split does not. The filter resistor R3 alone gives 6.7e-4 (8.8 ps), which is its thermal noise (73 nV/√Hz at 320 kΩ) on vbp up to the 100 kHz pole. 41 % of the delta power from 10 kHz to 10 MHz lies below 100 kHz at tt. The bias core behind the filter gives only 1.1 ps, because the pole removes its flicker noise above 100 kHz, and the cdac and fineamp give 1.9 and 1.3 ps. J1 reported the bias core as the leader, and its run held the ring's input at 0.25 V, so the ring mirror was not in its output. Here the ring's input mirror (M5, M4 and M2 lead) adds 4.3 ps, which by itself is nearly three times the 1.5 ps budget. Without the ring mirror the sum is 6.9e-4 and 9.2 ps at tt.

At ss, 125 °C the bias's off pull-up on vbp (M22, en high) reaches 1.1e-4 of δ and lifts bias_core to 1.8 ps. The load stack's own devices (M11 to M14) give 1.5e-4 (2.4 ps), and the other ring stages add less than 5e-7.

## Open

Nothing was resized in this round. The flicker sizing of the devices after the filter, the filter resistor's share (a larger capacitor with a smaller resistor, J5) and the filter pole within the ramp's bound (J3) are not done. Whether the ring mirror's noise is counted with the current-noise row or with the ring's own row has to be settled, because it is the second largest term. The source resistance on vfilt was taken at tt, 25 °C for every corner, and the first estimate uses a fixed f_c of 9.5 MHz with g = 1.

## In bench model

Bench model now runs the same deck at its own fit (the 8 GHz code, vrep at the corner's temperature) and puts each group through the fitted loop: the flat gain f0·κ/f_c with κ from the fitted ring and f_c from the fitted α and g, and both fitted poles. In the CI run of 2b1cc6c the current noise is 9.97, 9.68 and 11.15 ps at tt, ss and ff (bias_filter 7.94, 6.98 and 9.63 ps, ring_mirror 5.22, 5.68 and 4.82 ps, cdac 2.37, 2.49 and 2.22 ps, fineamp 1.60, 1.81 and 1.39 ps, bias_core 0.97, 1.76 and 1.27 ps), with flat gains of 593, 656 and 598 rad. No repair has been tried yet, so no attempt is recorded.

## First sizings tried (scratch, noise only)

These runs change a copy of the cell netlist and rerun the current-noise deck at tt, 25 °C, code 39, with the loop figures of the bench model run at that corner (f0 7.976 GHz, κ 0.765, f_c 10.3 MHz; runs in /tmp/runs/me/rep). Start-up, ramp and band rows were not run on any of them, so none is in the tree.

| Attempt | Change | bias_filter | ring_mirror | Current noise |
|---|---|---|---|---|
| as drawn | R3 and R4 320 kΩ, C1 and C2 5 pF (τ 1.6 µs) | 7.94 ps | 5.22 ps | 9.97 ps |
| f1 | 100 kΩ, 100 pF (τ 10 µs) | 1.48 ps | 5.20 ps | 6.12 ps |
| f4 | 320 kΩ, 50 pF (τ 16 µs) | 1.85 ps | 5.22 ps | 6.23 ps |
| f3 | 130 kΩ, 200 pF (τ 26 µs, 34 µs at the top of the RC spread) | 0.77 ps | 5.21 ps | 5.98 ps |
| r2 | f3, and the ring's NMOS mirror (M1, M2 and M4, M5) as four-stacks of twice the fins | 0.78 ps | 4.77 ps | 5.61 ps |
| r4 | f3, and the same mirror as eight-stacks of four times the fins | 0.79 ps | 4.74 ps | 5.61 ps |

A larger filter capacitor takes the resistor's share below 1 ps, within the ramp's bound on τ, but it needs the pre-charge branch before the cold start can hold. Gate area on the ring's NMOS mirror hardly moves its share. As drawn M5 gives 38 % of the ring mirror's power from 10 kHz to 10 MHz, M4 16 % and M2 12 %, and M5's density is flat from 1 MHz to 100 MHz (2.5 and 2.4 pA/√Hz) and rises only to 9.5 pA/√Hz at 10 kHz, so most of it is channel noise, which follows gm/I and not gate area. In r4 the PMOS diode stack MD0 to MD2 leads. The mirror needs a lower gm/I (source degeneration or deeper inversion) rather than more area. The cdac (2.3 ps) and fineamp (1.6 ps) shares stay as drawn.
