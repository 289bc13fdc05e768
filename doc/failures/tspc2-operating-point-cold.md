# tspc2 has no operating point at tt, -40 C with its clock high

An operating point of tspc2 alone with clk held at vdd failed at tt_0p70v_25c with temp=-40 ("Transient op failed", every node nan). It converged at ss and ff at -40 C, at every process at 125 C, with clk held low, and at tt, -40 C from every one of the eight start states of n1, n2 and fbk (tspc2 alone, schematic; that deck is not kept in the tree). In the whole core the same fault showed in the opcheck bench at -40 C: at tt, code 63 failed with search set and clear (run build/signoff/l1_base_tt, schematic), and where the core did converge n2 sat at 0.18 V, a level set by leakage alone.

Cause: a TSPC divider stores its state as charge. With clk high, n1 has no driver while fbk is low, n2 has none while n1 is low, and a1 has none while fbk is high. With clk low, fbk has none, and a2 has none while n1 is low. At -40 C only subthreshold leakage is left around these nodes.

Fix: fourteen 1-fin lvt keepers. Each one holds a node at the level the stage already gives it in that state, and is off whenever a driver moves the node:

| Node | Held | Devices | When |
|------|------|---------|------|
| a1 | low | M12, gate fbk | fbk high, when n1 is low too |
| n1 | low | inverter M13/M14 into M15, through the clocked foot M6 | clk high |
| n2 | low | inverter M16/M17 into M18, through M6 | clk high, once n2 has evaluated low |
| n2 | high | M19 and M20, gates n1 and fbk | n1 and fbk both low |
| fbk | low | M21, gate q, through M9 | clk low |
| fbk | high | M22 and M23, gates q and clk, with M24 holding k3 | clk low |
| a3 | high | M25, gate n2 | n2 low, when fbk is high |

n1 and n2 use their own inverters rather than fbk, because fbk still holds the previous state at the start of evaluation. A keeper gated by fbk would pull n2 down while n2 must stay high. M15 and M18 reach vss only through M6, so neither acts while n1 and n2 precharge.

Result (schematic). tspc2 alone at tt -40 C now settles at rail levels: with clk high n2 is 0 V where it sat at 0.18 V before, and with clk low fbk is 0 V where it sat at 0.19 V (a deck not kept in the tree). In the whole core, code 63 at tt -40 C now converges with search set and clear (opcheck bench, run build/signoff/l1_k1_tt).

The divider still counts 24, 28 and 32, after a ratio change, and at the 18 GHz tap (fb_cycles_top = 32), at tt at 25 and 125 C, at ss and at ff 125 C (divider bench, runs build/signoff/l1_div_tt, l1_div_ss and l1_div_ff125). The keepers load n1, n2 and q, so the divider is slower and draws more:

| Corner | delay_clk_fb_ps before | after | i_tspc_ua before | after |
|--------|------------------------|-------|------------------|-------|
| tt_0p70v_25c | 40.5 | 43.2 | 6.5 | 12.4 |
| ss_0p665v_125c | 51.8 | 55.5 | 6.1 | 11.6 |
| ff_0p735v_m40c, 125 C | 36.6 | 39.4 | 8.6 | 16.1 |

The figures before are from runs build/signoff/h7_tt_0p70v_25c, h7_ss_0p665v_125c and h7_ff_0p735v_m40c_t125.
