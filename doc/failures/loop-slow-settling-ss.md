# Loop does not settle in 120 ns at the slow corner

With its start code taken from its own band search, the loop bench at ss_0p665v_125c (run `h6_loop_ss`, schematic, cells as netlisted at 22:49 UTC) started at code 49 (8.018 GHz open loop) and did not lock in 120 ns. The delay from ref to fb fell from 1.19 ns to 0.79 ns and was still moving by up to 11 ps a cycle over the last ten cycles, against a limit of 2 ps. The ring ran 46 MHz fast at 26 ns, and the error then decayed with a time constant of 42 ns, so it was still 8.6 MHz at 110 ns. At typical the same start settles by about 80 ns. A second run with the cells as netlisted at 23:44 UTC (`h6_loop_ss2`, code 51 at 8.043 GHz) behaved the same way: the delay fell from 1.17 ns to 0.68 ns at 77 ns, turned, and was at 0.72 ns and still moving by up to 6.1 ps a cycle at 120 ns.

Cause: the slow mode of the closed loop at ss is about 42 ns, so a run of three time constants does not reach the settling limit from a 20 degree error. The first loop's typed start code at ss, 48 (7.92 GHz), locked in 120 ns at 1.41 ns, so this did not show before. The first loop's fine gain at ss was 0.48 (case L3), the likely reason for the slow mode, and the fine amplifier in the second run did not change it.

The reworked fine amplifier (g from 0.89 to 1.29) did not shorten it enough either. A 120 ns run at ss with it (run `lead_loop_ss`, schematic) still moved 5.96 ps a cycle at the end. The filter level swings 25 mV around the replica level over the first 90 ns in a slow approach with a time constant near 35 ns, which points at a low loop gain at ss and 125 C. The model's fit at typical gives alpha near 0.085 to 0.10 hot, against 0.126 in the plan, because the ring's frequency grows less than in proportion to its current.

Fix: the lock run is 180 ns at a 2.4 ps step (52 steps of the 8 GHz cycle) at every corner. At ss it locks 0.756 ns after ref, in 1,441 CPU s for the whole bench (run `lead_loop_ss180`, schematic). The low loop gain when hot stays open. It is a bandwidth shortfall against the 10 MHz of the Lecuro specification rather than a locked row, and the bands bench will show whether the low alpha also narrows the bands.
