# No operating point for the divider at the slow corner at -40 C

The divider bench at ss_0p665v_125c with temp=-40 stopped before its first transient ("Transient op failed", every node nan), so none of its figures was measured (run build/signoff/h7_base_ssm40, schematic). The same failure showed at tt with temp=-40. The counter alone failed the same way with its clock held high, and converged with it low.

Cause: the counter's NAND, NOR and XOR gates have stack nodes between two series devices. With both devices off, such a node has only subthreshold leakage around it, and at -40 C ngspice finds no solution. A 10 GΩ shunt on seven of these nodes (tcb_x, tcb_z, carryb_x, load0b_x, load1b_x, start0_x, start1_x) was enough to converge, which located the fault; the shunt was used for that diagnosis only.

Fix: a 1-fin keeper on every stack node of the counter (18 in all), as in the cdac. Each one holds its node at the level the gate output already has whenever the device below it is off: a PMOS to vdd on the NMOS stacks, gated by the lower input, an NMOS to vss on the NOR stacks, and on each XOR an NMOS from the shared PMOS node to the NMOS stack node. No keeper is ever on against a driver. The counter now reaches an operating point with its clock high and low at tt, ss and ff at -40 and 125 C.
