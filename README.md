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

RESULTS_TABLE

## Running it

The project needs the tools of the chip machine image: ngspice 45 with OSDI, xschem, the ASAP7 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Netlists every cell, runs the whole transistor loop at typical (bench `loop`) and writes `doc/plots/lock_transient.png` |
| `make test` | Netlists every cell and runs the tests of the Python measurements |

`make signoff` runs `signoff run signoff/lecuro.toml`, and `.ci/run` does everything CI does. While designing, one bench runs at one corner with `signoff sim signoff/lecuro.toml BENCH --corner NAME`.
