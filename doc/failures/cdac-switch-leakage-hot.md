# Off switches of the wider cdac lifted code 0 when hot

With the wider range, the code switches were first drawn as lvt devices as wide as their legs. At 125 C their off-state leakage added a few microamps to icoarse at code 0, so code 0 fell only 10 % from -40 to 125 C while code 63 fell 24 % (bias and cdac operating points into 0.25 V, tt, schematic, scratch deck not kept). That would have lifted the fastest code-0 band at ff, 125 C.

Fix: rvt switches with a quarter of the leg's fins. A switch in triode still drops only a few millivolts, and code 0 and code 63 now fall alike (22 and 23 % at tt).
