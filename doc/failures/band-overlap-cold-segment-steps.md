# Band overlap below 30 % when cold: segment starts and a rounded mantissa

Bench bands in the CI run of 050ec17 gave a least band overlap of 24.54 % (ss, -40 °C) and 25.78 % (tt, -40 °C), at codes 9 to 10, and met the row at 125 °C (32.70 to 37.74 %). Read from the per-code table of that run, six pairs were under 30 % at tt, -40 °C: 9-10 (25.8 %), 40-41 (25.9 %), 56-57 (27.0 %), 24-25 (27.7 %), 16-17 (28.4 %) and 48-49 (28.6 %), and the same six at ss, -40 °C (24.5 to 28.0 %).

Cause: the cdac had eight segments whose bases grew by 1 + 8/38, with mantissa legs of 1/38, 2/38 and 4/38 of the base rounded to whole fins. Each segment's first step was therefore 2.63 % of the ring current, and the rounding made code 9 to 10 a step of 8 fins on 283 (2.83 %) where 7.26 was meant. The bands are about 3.3 to 3.5 % of the ring current wide when cold, so any step above about 2.6 % of current leaves less than 30 % of it overlapped.

Fix: each segment has a unit of a whole number of fins (6, 7, 8, 10, 12, 14, 17 and 20), its mantissa legs are 1, 2 and 4 units, and the next segment's base is this base and 8 units, so every step inside a segment is one unit and none is rounded. Each unit is the largest whole number of fins at most 2.4 % of its segment's base, with the first base at 252 fins (6 units of 42 fins), so every step is 1.94 to 2.40 % of the current and the current range is 3.9 to 1. The cdac keeps its 32 legs an output, two devices in series, so neither the loop bench's CPU nor the cold operating point met by the 64-leg ladder (failure note on more cdac legs) comes back.

Runs with the change (bench bands, schematic, runs bands tt_steps and bands ff_steps): least overlap 40.70 % at tt, -40 °C and 53.79 % at tt, 125 °C; 45.86 % at ff, -40 °C and 53.57 % at ff, 125 °C; steps 1.51 to 1.97 % cold and 1.36 to 1.73 % hot.
