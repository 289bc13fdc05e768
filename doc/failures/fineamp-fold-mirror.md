# ifine mirror gain moved with the tail current

The mirror that takes the ifine side out to ictl (an NMOS low diode and its copy, then a PMOS diode and its copy) first used lvt devices, two in series. Its gain was 1.24 at a 5 µA tail and 1.03 at 40 µA at tt_0p70v_25c (trial netlist, schematic, DC), so x at the replica level sat at 0.59 and the ring saw a different g from the window comparators.

Cause: the diode and its copy sat at drain voltages 0.2 to 0.25 V apart, and on these short devices that shifts the threshold by tens of millivolts, which matters most in weak inversion at low current.

Fix: NMOS 48 fins, three in series, and PMOS rvt 16 fins, four in series. x at the replica level is now 0.51 to 0.56 at typical over 5 to 40 µA (gain bench, schematic). It is still 0.66 at ff_0p735v_m40c, 125 °C with a 5 µA tail, where the mirror carries only 2.5 µA, and the cause there is not pinned down yet. This residue is why the gain bench prints the ring share and the window share separately.

## The residue at 125 °C

The gain bench's ring share sat at 0.62, 0.56 and 0.53 at vfilt = vrep with tails of 5, 14 and 40 µA at tt_0p70v_25c, 125 °C, so x = 0.5 of the ring share fell 0.17 ns before quadrature (runs /tmp/runs-window/base_tt_125 and /tmp/runs-window/exp/a0_tt125, schematic). The window share sat at 0.500 throughout. Currents probed in the same deck at a 5 µA tail gave 2.12 µA in the tail device, 2.51 µA in the NMOS copy and 2.63 µA out of the PMOS copy (run /tmp/runs-window/exp/probe).

Cause: the three slvt diodes of 48 fins had only 84 mV across them at 125 °C and 5 µA, about 2.5 U_T, so the diode was out of saturation while its copy, with its drain at pf (0.45 V), was not. The PMOS mirror adds about 5 % at the same point from its own drain voltages (0.25 V in the diode, 0.52 V in the copy).

Attempts that did not work, all at tt, 125 °C in hand DC decks (runs under /tmp/runs-window/exp):
- The same W/L with four times the area (96 fins, six in series, and PMOS 32 fins, eight in series) moved the ring share at 5 µA only from 0.62 to 0.59 (a_f2_tt125), because the diode voltage does not change with the W/L held.
- rvt diodes of 48 fins, three in series, gave 0.55 at 5 µA hot, but at tt, -40 °C and 40 µA the diode rose so far that the tail pair left saturation and the ring share's gain fell to 0.79 (a_n3_tt-40).
- A PMOS self-cascode (a wide slvt or lvt device on the drain side of the rvt stacks) found no DC operating point at 40 µA (a_v2, a_v4 and a_v5 runs).

Fix: each NMOS diode and the copy is a self-cascode, two lvt of 48 fins under one slvt of 192 fins on the same gate. The lvt pair carries the mirror at the same drain voltage in diode and copy, and the wide slvt device takes up the difference. The ring share at vrep is now 0.547, 0.523 and 0.507 at tt, 125 °C and 0.516, 0.506 and 0.496 at tt, -40 °C (a_v1 runs). In the gain bench the ring share's centre is 0.079 ns early at tt, 125 °C with a 5 µA tail, 0.041 ns at 14 µA and 0.014 ns at 40 µA (run /tmp/runs-window/w2_tt_125). The PMOS mirror then carries most of what is left. Its drain-side device is now an lvt of 32 fins over three rvt of 16 fins, the same self-cascode. In hand DC decks this puts the ring share at vrep at 0.525, 0.512 and 0.506 at tt, 125 °C, 0.517, 0.508 and 0.503 at ss, 125 °C and 0.535, 0.517 and 0.509 at ff, 125 °C, and within 0.004 of 0.5 at -40 °C, with an operating point at every corner and tail (runs /tmp/runs-window/exp/c_p3_*). With this change the gain bench puts the ring share's centre at the 5 µA tail 0.044 ns early at tt, 125 °C and 0.061 ns early at ff_0p735v_m40c, 125 °C, with the window share within 0.001 ns (runs /tmp/runs-window/w3_tt_125 and w3_ff_125). The ff, 125 °C point at 5 µA is still outside ±0.05 ns and stays open. The other corners and temperatures have not been run on this last change.
