# Comparator offset trimmed in zero mode

The untrimmed detector put a live flip up to 1.31 % from 50 % at ss_0p665v_125c over the 12 seeds, against the 1.0 % of row dutydet_flip. About 0.7 % of that is the port clock's edge shape (see "The RC average reads the port clock low"), and the comparator's offset of up to 4.2 mV added the rest.

The detector now has a `zero` input and a 6-bit trim. With zero high, both comparator inputs sit on vm through the chop switches, so the controller can find the trim code by successive approximation while the port code holds. The trim is a pair of varactor banks on the comparator's internal nodes p1 and p2. Code c puts c varactor units in inversion on p1 and 63 - c on p2, so the total load stays the same at every code. Each unit is one fin of nmos_lvt with its gate on p1 or p2 and its channel on a control line (tb on the p1 side, tt on the p2 side). A low control line inverts the channel while the node is high and slows that side.

## Attempts

The offset against code was first read with the port clock held at a DC level vdd/2 + dv, so that one decision a run gives the flip in mV (no mismatch, chop phase 0, tt_0p70v_25c, schematic, an aid run by hand).

| Attempt | Flip dv at codes 0 / 31 / 32 / 33 / 63 | Result |
|---|---|---|
| binary bank (bit k of 2^k fins), 1-fin inverters on every control line | -8.79 / +2.80 / -1.69 / -1.27 / +9.85 mV | not monotonic: code 32 reads 4.5 mV below code 31 |
| each bit as separate 1-fin varactors, 1-fin inverters | the same to the microvolt | parallel devices on one line are one device |
| inverters with as many fins as their bit's varactor | -11.75 / +0.15 / +0.56 / +0.91 / +12.80 mV | monotonic, about 0.38 mV a code |

The cause of the first result is the inverter. On a 1-fin inverter the 32-fin control line of bit 5 follows p1 while p1 falls, so that bit acts as much less than 32 units. Sizing each inverter with its bit keeps the lines still.

## Results

Bench `dutydet` finds each seed's code in zero mode exactly as the controller does (six decisions, bit 5 first, a bit kept while duty_hi reads 1), then the flip in each chop phase with that code. The runs below are the final bench on the final schematic.

| Corner | flip_error_max_pct | Residual offset, worst | Codes | Step at code 32 | CPU |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.533 % | 0.061 % (0.42 mV) | 26 to 37 | 0.39 mV, 0.056 % | 291 s |
| ss_0p665v_125c | 0.826 % | 0.117 % (0.77 mV) | 25 to 37 | 0.47 mV, 0.071 % | 370 s |
| ff_0p735v_m40c | 0.293 % | 0.055 % (0.40 mV) | 26 to 36 | 0.39 mV, 0.053 % | 356 s |

The residual offset is half the distance between the two phases' trimmed flips. The row is met at every corner, and at ss the flips now sit on the edge-shape term (0.72 %) and the residual.

The DC reading without mismatch gives the trim's range from code 32: -12.3 and +12.2 mV at tt, -13.4 and +13.2 mV at ss, -12.4 and +12.4 mV at ff. The codes found over the 12 seeds lie within 7 of the middle at every corner (3.3 mV at ss), and the untrimmed cell's worst offset was 4.2 mV, so the range covers the offset about three times over.

The cell draws 9.0 µW at tt, 7.8 µW at ss and 11.3 µW at ff, averaged over two reference cycles with the port running at 8 GHz (no mismatch, code 32).

Earlier versions of the same bench measured the same figures within 0.02 % (tt 0.536 to 0.548 %, ss 0.816 to 0.836 %, ff 0.294 %) at 333 to 995 CPU s a corner. The CPU came down with shorter runs after the decision, a bracket that starts at the expected flip and slides when it misses, and a first zero-mode decision that runs the port, which gives each seed its own driver shift before the flip searches. The machine was shared with other runs, so CPU figures vary: two versions that made the same 266 runs at tt took 372 and 452 s.

## Zero mode against normal mode

In zero mode both comparator gates sit on vm, so kickback moves one node instead of two, and the offset it leaves need not equal the offset in normal mode. The trimmed flips show how much is left: the residual is at most 0.117 % at ss, less than the 0.15 % that we allow for it, and 1.7 steps of the trim.

On three seeds at ss_0p665v_125c the bench also found the code that cancels the offset in normal mode, with the port held at each seed's own untrimmed midpoint (DUTYDET_HELD_SEEDS=3). A zero-mode code c puts the null between c and c + 1, so the two modes agree where the held code is c + 0.5.

| Seed | Untrimmed flips, chop 0 and 1 | Held code | Zero-mode code | Difference |
|---|---|---|---|---|
| seed_01 | 50.500 and 50.981 % | 35.5 | 35 | none |
| seed_02 | 50.248 and 51.184 % | 38.5 | 37 | one code (0.47 mV, 0.07 %) |
| seed_03 | 50.836 and 50.551 % | 30.5 | 30 | none |

seed_02 is also the seed with the largest residual (0.78 mV, 0.117 %).

## What stays open

The edge-shape term (0.72 % at ss) is still on the signal, and the detector can't remove it.
