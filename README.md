# Lecuro

Lecuro is a forwarded-clock PLL for the die-to-die ports of a chiplet package. It multiplies a 250 MHz reference by 24, 28 or 32 and sends the 6.0, 7.0 or 8.0 GHz clock to the port beside sixteen DDR data lanes. It is designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V, from -40 to 125 °C. The leaf cells are xschem schematics, the levels above them are hand-written SPICE, and the benches and measurements are Python around ngspice.

The loop is a mixer PLL after "A 3-GHz 25-mW CMOS Phase-Locked Loop" (Razavi and others, 1994, Figures 2 to 4). A replica input buffer gives the reference the same edges and drive as the divided clock. A symmetric XNOR mixer with a small swing above ground compares the two, and one triode transistor with a capacitor filters its output. The fine amplifier compares that level with a replica mixer and filter that sit at exactly half duty, because they see the divided clock against a constant high. Its tail is a copy of the coarse current, so the fine range is a fixed share of the band. The steered current adds to a 6-bit coarse current and feeds a three-stage current-controlled ring. The loop is type I with a bandwidth near 10 MHz and locks near quadrature (1.0 ns from reference to feedback edge).

```
ref ──► refbuf ──a─┐                                                          ┌──► dutydet ──► duty_hi
                   mixer ──► filter ──► fineamp ──┐                           │
fb  ──────────b────┘   (x, and replica xr) │      (+)──► ring ──► dcc ──► driver ──► clk_out (150 fF)
 │                                         └──► wincmp ──► fine_hi, fine_lo  │
 │                         cdac (code[5:0]) ──────┘  (tail copy to fineamp)   │
 └── counter (÷6/7/8, then ÷2 toggle) ◄── tspc2 (÷2) ◄── ring out1 ──────────┘
bias (filtered mirror gates, bias_fast bypass) ──► cdac
```

## Blocks

| Cell | Function |
|---|---|
| bias | Current reference with start-up, RC-filtered mirror gates and a bias_fast bypass |
| refbuf | Replica of the counter's output stage on the reference |
| mixer | Symmetric XNOR with a small swing above ground, its replica XNOR(fb, high), and a dummy load on the reference input |
| filter | One triode transistor stack and a capacitor for the mixer (20 MHz) and for the replica (2 MHz) |
| fineamp | PMOS pair whose tail is a copy of the coarse current, steering its share into the ring, with the search switch |
| cdac | 6-bit coarse current with near-geometric steps and the tail copy |
| ring | Three single-ended stages of NMOS drivers with current-source loads, three buffered taps |
| tspc2 | TSPC divide-by-2 |
| counter | Self-starting divide-by-6, 7 or 8, then a toggle stage for exact half duty |
| wincmp | Two clocked current comparators for the fine window (x = 0.37 and 0.63) |
| dcc | Duty-cycle corrector with a 6-bit code |
| driver | Tapered inverter chain into the port |
| dutydet | RC average of the port clock against VDD/2, chopped clocked comparator |

The core netlist that wires them is `spice/core.sp`. The design review of the plan and the runs that cover each case are in `doc/design_review.rst`, and each design failure met so far has a note under `doc/failures/`.

## Results

Every row of the specification and the project's own rows, with the figure at typical. The loop and divider figures come from one `signoff run signoff/lecuro.toml` on this tree (benches `loop` and `divider`), on schematics: no block has a layout yet. "Not built" rows stand on `signoff/pending` with their reason.

| Row | Limit | Figure at tt_0p70v_25c | Other corners (ss_0p665v_125c, ff_0p735v_m40c) | Run |
|---|---|---|---|---|
| band_bottom | at most 5.8 GHz | not built | | bench bands |
| band_top | at least 8.0 GHz | not built | | bench bands |
| band_width | at most 4.0 % | not built | | bench bands |
| band_overlap | at least 30 % | not built | | bench bands |
| lock_phase | at most 0.6 ns | not built | | bench detector |
| lock_typical | 1 | 1 | | bench loop, schematic |
| lock | 1 at every corner | 1 | 1, 1 | bench loop, schematic |
| spur_250 | at most -28 dBc | -41.4 dBc | -53.2, -31.7 dBc | bench loop, schematic, control ripple on ictl times the measured ring gain |
| spur_500 | at most -28 dBc | -48.7 dBc | -64.9, -39.9 dBc | bench loop, schematic, as above |
| power | under 14 mW | 1.57 mW | | bench loop, schematic, locked at 8 GHz |
| agree_phase_step | at most 20 % | not built | | bench loop with the model |
| agree_band_step | at most 20 % | not built | | bench loop with the model |
| duty | 50 ± 1.5 % | not built | | bench duty |
| duty_stretch (stretch) | 50 ± 0.75 % | not built | | bench duty |
| duty_uncorrected (reported) | | not built | | bench duty |
| jitter | at most 5 ps, estimate | not built | | bench model |
| jitter_stretch (stretch) | at most 3.5 ps | not built | | bench model |
| cold_start | under 5 us | not built | | bench model |
| ramp_slips | 0 | not built | | bench model |
| ramp_step_period | at most 7 ps | not built | | bench model |
| logic_bench | 0 failures | not built | | bench logic |
| logic_reset | 0 unknowns | not built | | bench logic |
| flow_violations | 0 | not built | | bench flow |
| flow_slack_slow | at least 0 ns | not built | | bench flow |
| flow_slack_fast | at least 0 ns | not built | | bench flow |
| divide_24, divide_28, divide_32 | 24, 28, 32 ring cycles per fb cycle | 24, 28, 32 | the same | bench divider, schematic, from an illegal start state |
| divide_32_fastest | 32 at a 14 GHz ring | 32 | 32, 32 | bench divider, schematic |
| divide_after_ratio_change | 24 after ratio 1 to 0 | 24 | 24, 24 | bench divider, schematic |

The loop bench starts at code 42 (tt), 48 (ss) and 39 (ff) with both filter nodes at the replica level and fb 20° late of quadrature, and runs 120 ns with a 2 ps step. It locks 1.008 ns after the reference edge at typical, 0.008 ns from quadrature (1.410 ns at ss and 1.221 ns at ff, where the preset band is further from 8 GHz and the fine gain is lower). Each corner took 590 to 1,090 CPU seconds in the runs so far (it varies with the load on the machine), so the whole transistor loop stays inside the 30 minutes that a corner may take. The port ran at 48.7 % duty at typical with the dcc at code 32, before any correction. `doc/plots/lock_transient.png` shows the lock at typical.

## Running it

The project needs the tools of the chip machine image: ngspice 45 with OSDI, xschem, the ASAP7 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Netlists every cell, runs the whole transistor loop at typical (bench `loop`) and writes `doc/plots/lock_transient.png` |
| `make test` | Netlists every cell and runs the tests of the Python measurements |

`make signoff` runs `signoff run signoff/lecuro.toml`, and `.ci/run` does everything CI does. While designing, one bench runs at one corner with `signoff sim signoff/lecuro.toml BENCH --corner NAME`.
