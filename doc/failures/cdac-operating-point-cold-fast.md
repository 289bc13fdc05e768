# No operating point for the cdac at the fast cold corner

At ff_0p735v_m40c ngspice found no operating point for any deck holding the cdac at most codes: the run stopped with "Transient solution failed" and every node at nan. The whole-loop bench failed there before its first transient.

Cause: ten legs have two code switches in series, the mantissa switch and then the segment switch. With both off, the node between them has only subthreshold leakage around it, and at -40 C ngspice turns that into nan. With both segment bits set every segment switch is on, which is why those codes converged.

Fix: a 1-fin pmos_lvt keeper on each such node, gated by the segment bit, holds it at vdd while the segment switch is off, the state the single-switch legs already sit in. The operating point now converges at every code tried at all three corners, and the currents at typical moved by at most 0.005 % (operating points of bias, cdac and ring at eleven codes, schematic; that deck is not kept in the tree, and the loop bench at ff_0p735v_m40c now runs through). The keeper lets the segment switch's own off-leakage into icoarse, about 0.1 uA (0.2 %) at code 0 at ss_0p665v_125c.
