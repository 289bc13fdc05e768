# ifine mirror gain moved with the tail current

The mirror that takes the ifine side out to ictl (an NMOS low diode and its copy, then a PMOS diode and its copy) first used lvt devices, two in series. Its gain was 1.24 at a 5 µA tail and 1.03 at 40 µA at tt_0p70v_25c (trial netlist, schematic, DC), so x at the replica level sat at 0.59 and the ring saw a different g from the window comparators.

Cause: the diode and its copy sat at drain voltages 0.2 to 0.25 V apart, and on these short devices that shifts the threshold by tens of millivolts, which matters most in weak inversion at low current.

Fix: NMOS 48 fins, three in series, and PMOS rvt 16 fins, four in series. x at the replica level is now 0.51 to 0.56 at typical over 5 to 40 µA (gain bench, schematic). It is still 0.66 at ff_0p735v_m40c, 125 °C with a 5 µA tail, where the mirror carries only 2.5 µA, and the cause there is not pinned down yet. This residue is why the gain bench prints the ring share and the window share separately.
