# Mixer stack nodes with no DC path at -40 C

Each XNOR stack in the mixer has a node between two series devices. With both devices off, that node has only subthreshold leakage around it. In the main XNOR this happens to an1 and an2 when a and fb are both low (the state of every operating point of the core, since ref starts low), and to ap1 and ap2 when both are high. The replica's rp1 and rp2 float whenever fb is high, and the dummy's dp1 and dp2 whenever a is high. With the whole core at -40 C ngspice found no operating point at several codes (opcheck bench at tt, ss and ff with temp=-40, runs build/signoff/l1_base_tt, l1_base_ss and l1_base_ff, schematic), and a 10 GΩ shunt on an1 and an2 rescued some of these cases, which located the fault.

Fix: a 1-fin lvt keeper on every stack node, twelve in all. Each one is on only while the device between its node and the output is off, so it never reaches x or xr and never fights a driver:

| Node | Keeper | Gate | Holds the node at |
|------|--------|------|-------------------|
| an1, an2 | PMOS to vdd | b, a | vdd, the level MA1 and MA3 pull it to |
| ap1, ap2 | NMOS to vss | a, b | vss, the level x has whenever MA6 or MA8 then connects to the node |
| rn1, rn2, rp1, rp2 | as above | b, or vdd for the tied input | as above |
| dn1, dn2, dp1, dp2 | as above | a, or vdd for the tied input | as above |

The replica and dummy carry the same keepers, so a and b still see equal loads (two PMOS and two NMOS gates of 1 fin each). An always-on or always-off keeper there is kept for that reason.

Result (schematic). With these keepers and those of tspc2 and wincmp, the opcheck bench at -40 C fails in 4 of 30 cases instead of 7 (runs build/signoff/l1_k1_tt, l1_k1_ss and l1_k1_ff), and in none at tt 25 C and ss 125 C (runs build/signoff/l1_k1_tt25 and l1_k1_ss125). The cases left are described in the note on the core's operating point at cold. The fine gain moved by less than 0.03 %: g_least is 0.887 at ss_0p665v_125c, 125 C and g_most is 1.286 at ff_0p735v_m40c, -40 C (gain bench, runs build/signoff/l1_gain_ss and l1_gain_ff).
