# tspc2 has no operating point at tt, -40 C with its clock high

An operating point of tspc2 alone with clk held at vdd failed at tt_0p70v_25c with temp=-40 ("Transient op failed", every node nan). It converged at ss and ff at -40 C, at every process at 125 C, with clk held low, and at tt, -40 C from every one of the eight start states of n1, n2 and fbk (tspc2 alone, schematic; that deck is not kept in the tree).

Cause: a TSPC divider stores its state as charge. With clk high, n1 has no driver while fbk is low and n2 has none while n1 is low, and with clk low fbk has none. At -40 C only subthreshold leakage is left around these nodes, and ngspice finds no solution without a start state.

Fix: not done. The divider bench sets n1, n2 and fbk, so its runs converge at every corner, including ss at -40 C (run build/signoff/h7_ss_0p665v_125c_tm40). Any deck that holds tspc2 at a cold corner must set them too; the loop bench at its three corners converges as it is. A static divide-by-2 (a clock inverter and two latches with keepers) would remove the fault.
