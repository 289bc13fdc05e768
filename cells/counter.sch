v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ratio1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ratio0}
C {opin.sym} -300 120 0 0 {name=p4 lab=fb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {clock buffer 2/3 then 3/4 fins: each phase drives 16 transmission-gate fins} -20 -70 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=M2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=clk}
C {nfet.sym} 600 0 0 0 {name=M3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=clki}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=clkb}
C {pfet.sym} 900 0 0 0 {name=M4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=clki}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=clkb}
C {nfet.sym} 1200 0 0 0 {name=M5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ratio0b}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=ratio0}
T {start value 010 for ratio 0, 001 for ratio 1, 000 for 2 and 3, 1 fin} 1180 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=M6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=ratio0b}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=ratio0}
C {nfet.sym} 1800 0 0 0 {name=M7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=start1}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=ratio1}
T {start1 = nor(ratio1, ratio0), static} 1780 -70 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=M8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=start1}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=ratio0}
C {pfet.sym} 0 200 0 0 {name=M9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=start1_x}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=ratio1}
C {pfet.sym} 300 200 0 0 {name=M10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=start1}
C {lab_pin.sym} 320 170 0 1 {name=l38 lab=start1_x}
C {lab_pin.sym} 320 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=ratio0}
C {nfet.sym} 600 200 0 0 {name=M11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=start0}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=ratio1}
T {start0 = ratio0 and not ratio1, static} 580 130 0 0 0.2 0.2 {}
C {nfet.sym} 900 200 0 0 {name=M12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=start0}
C {lab_pin.sym} 920 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=ratio0b}
C {pfet.sym} 1200 200 0 0 {name=M13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=start0_x}
C {lab_pin.sym} 1220 170 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=ratio1}
C {pfet.sym} 1500 200 0 0 {name=M14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 230 0 1 {name=l53 lab=start0}
C {lab_pin.sym} 1520 170 0 1 {name=l54 lab=start0_x}
C {lab_pin.sym} 1520 200 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l56 lab=ratio0b}
C {nfet.sym} 1800 200 0 0 {name=M15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=bit0_m}
C {lab_pin.sym} 1820 230 0 1 {name=l58 lab=next0}
C {lab_pin.sym} 1820 200 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l60 lab=clkb}
T {state flop bit 0, 1 fin: clock to next state is 47 ps at tt against 143 ps at 7 GHz} 1780 130 0 0 0.2 0.2 {}
C {pfet.sym} 2100 200 0 0 {name=M16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 230 0 1 {name=l61 lab=bit0_m}
C {lab_pin.sym} 2120 170 0 1 {name=l62 lab=next0}
C {lab_pin.sym} 2120 200 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l64 lab=clki}
C {nfet.sym} 0 400 0 0 {name=M17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=bit0_mb}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=bit0_m}
C {pfet.sym} 300 400 0 0 {name=M18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 430 0 1 {name=l69 lab=bit0_mb}
C {lab_pin.sym} 320 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=bit0_m}
C {nfet.sym} 600 400 0 0 {name=M19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=bit0_mk}
C {lab_pin.sym} 620 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=bit0_mb}
C {pfet.sym} 900 400 0 0 {name=M20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 430 0 1 {name=l77 lab=bit0_mk}
C {lab_pin.sym} 920 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l80 lab=bit0_mb}
C {nfet.sym} 1200 400 0 0 {name=M21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=bit0_m}
C {lab_pin.sym} 1220 430 0 1 {name=l82 lab=bit0_mk}
C {lab_pin.sym} 1220 400 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=clki}
C {pfet.sym} 1500 400 0 0 {name=M22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 430 0 1 {name=l85 lab=bit0_m}
C {lab_pin.sym} 1520 370 0 1 {name=l86 lab=bit0_mk}
C {lab_pin.sym} 1520 400 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l88 lab=clkb}
C {nfet.sym} 1800 400 0 0 {name=M23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=bit0_s}
C {lab_pin.sym} 1820 430 0 1 {name=l90 lab=bit0_mb}
C {lab_pin.sym} 1820 400 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l92 lab=clki}
C {pfet.sym} 2100 400 0 0 {name=M24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 430 0 1 {name=l93 lab=bit0_s}
C {lab_pin.sym} 2120 370 0 1 {name=l94 lab=bit0_mb}
C {lab_pin.sym} 2120 400 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l96 lab=clkb}
C {nfet.sym} 0 600 0 0 {name=M25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=q0}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=bit0_s}
C {pfet.sym} 300 600 0 0 {name=M26 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 630 0 1 {name=l101 lab=q0}
C {lab_pin.sym} 320 570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=bit0_s}
C {nfet.sym} 600 600 0 0 {name=M27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=bit0_sk}
C {lab_pin.sym} 620 630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l108 lab=q0}
C {pfet.sym} 900 600 0 0 {name=M28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 630 0 1 {name=l109 lab=bit0_sk}
C {lab_pin.sym} 920 570 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l112 lab=q0}
C {nfet.sym} 1200 600 0 0 {name=M29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l113 lab=bit0_s}
C {lab_pin.sym} 1220 630 0 1 {name=l114 lab=bit0_sk}
C {lab_pin.sym} 1220 600 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l116 lab=clkb}
C {pfet.sym} 1500 600 0 0 {name=M30 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 630 0 1 {name=l117 lab=bit0_s}
C {lab_pin.sym} 1520 570 0 1 {name=l118 lab=bit0_sk}
C {lab_pin.sym} 1520 600 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l120 lab=clki}
C {nfet.sym} 1800 600 0 0 {name=M31 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 570 0 1 {name=l121 lab=q0b}
C {lab_pin.sym} 1820 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=q0}
C {pfet.sym} 2100 600 0 0 {name=M32 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 630 0 1 {name=l125 lab=q0b}
C {lab_pin.sym} 2120 570 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l128 lab=q0}
C {nfet.sym} 0 800 0 0 {name=M33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=bit1_m}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=next1}
C {lab_pin.sym} 20 800 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=clkb}
T {state flop bit 1, 1 fin} -20 730 0 0 0.2 0.2 {}
C {pfet.sym} 300 800 0 0 {name=M34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 830 0 1 {name=l133 lab=bit1_m}
C {lab_pin.sym} 320 770 0 1 {name=l134 lab=next1}
C {lab_pin.sym} 320 800 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=clki}
C {nfet.sym} 600 800 0 0 {name=M35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 770 0 1 {name=l137 lab=bit1_mb}
C {lab_pin.sym} 620 830 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l140 lab=bit1_m}
C {pfet.sym} 900 800 0 0 {name=M36 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 830 0 1 {name=l141 lab=bit1_mb}
C {lab_pin.sym} 920 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l144 lab=bit1_m}
C {nfet.sym} 1200 800 0 0 {name=M37 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l145 lab=bit1_mk}
C {lab_pin.sym} 1220 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l148 lab=bit1_mb}
C {pfet.sym} 1500 800 0 0 {name=M38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 830 0 1 {name=l149 lab=bit1_mk}
C {lab_pin.sym} 1520 770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l152 lab=bit1_mb}
C {nfet.sym} 1800 800 0 0 {name=M39 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 770 0 1 {name=l153 lab=bit1_m}
C {lab_pin.sym} 1820 830 0 1 {name=l154 lab=bit1_mk}
C {lab_pin.sym} 1820 800 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l156 lab=clki}
C {pfet.sym} 2100 800 0 0 {name=M40 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 830 0 1 {name=l157 lab=bit1_m}
C {lab_pin.sym} 2120 770 0 1 {name=l158 lab=bit1_mk}
C {lab_pin.sym} 2120 800 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l160 lab=clkb}
C {nfet.sym} 0 1000 0 0 {name=M41 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=bit1_s}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=bit1_mb}
C {lab_pin.sym} 20 1000 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=clki}
C {pfet.sym} 300 1000 0 0 {name=M42 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1030 0 1 {name=l165 lab=bit1_s}
C {lab_pin.sym} 320 970 0 1 {name=l166 lab=bit1_mb}
C {lab_pin.sym} 320 1000 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l168 lab=clkb}
C {nfet.sym} 600 1000 0 0 {name=M43 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 970 0 1 {name=l169 lab=q1}
C {lab_pin.sym} 620 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l172 lab=bit1_s}
C {pfet.sym} 900 1000 0 0 {name=M44 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 1030 0 1 {name=l173 lab=q1}
C {lab_pin.sym} 920 970 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l176 lab=bit1_s}
C {nfet.sym} 1200 1000 0 0 {name=M45 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 970 0 1 {name=l177 lab=bit1_sk}
C {lab_pin.sym} 1220 1030 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l180 lab=q1}
C {pfet.sym} 1500 1000 0 0 {name=M46 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1030 0 1 {name=l181 lab=bit1_sk}
C {lab_pin.sym} 1520 970 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1520 1000 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l184 lab=q1}
C {nfet.sym} 1800 1000 0 0 {name=M47 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 970 0 1 {name=l185 lab=bit1_s}
C {lab_pin.sym} 1820 1030 0 1 {name=l186 lab=bit1_sk}
C {lab_pin.sym} 1820 1000 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1780 1000 0 0 {name=l188 lab=clkb}
C {pfet.sym} 2100 1000 0 0 {name=M48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l189 lab=bit1_s}
C {lab_pin.sym} 2120 970 0 1 {name=l190 lab=bit1_sk}
C {lab_pin.sym} 2120 1000 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l192 lab=clki}
C {nfet.sym} 0 1200 0 0 {name=M49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=q1b}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l195 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l196 lab=q1}
C {pfet.sym} 300 1200 0 0 {name=M50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1230 0 1 {name=l197 lab=q1b}
C {lab_pin.sym} 320 1170 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 320 1200 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l200 lab=q1}
C {nfet.sym} 600 1200 0 0 {name=M51 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1170 0 1 {name=l201 lab=bit2_m}
C {lab_pin.sym} 620 1230 0 1 {name=l202 lab=next2}
C {lab_pin.sym} 620 1200 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l204 lab=clkb}
T {state flop bit 2, 1 fin} 580 1130 0 0 0.2 0.2 {}
C {pfet.sym} 900 1200 0 0 {name=M52 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 1230 0 1 {name=l205 lab=bit2_m}
C {lab_pin.sym} 920 1170 0 1 {name=l206 lab=next2}
C {lab_pin.sym} 920 1200 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l208 lab=clki}
C {nfet.sym} 1200 1200 0 0 {name=M53 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l209 lab=bit2_mb}
C {lab_pin.sym} 1220 1230 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l212 lab=bit2_m}
C {pfet.sym} 1500 1200 0 0 {name=M54 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1230 0 1 {name=l213 lab=bit2_mb}
C {lab_pin.sym} 1520 1170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1520 1200 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l216 lab=bit2_m}
C {nfet.sym} 1800 1200 0 0 {name=M55 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1170 0 1 {name=l217 lab=bit2_mk}
C {lab_pin.sym} 1820 1230 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l220 lab=bit2_mb}
C {pfet.sym} 2100 1200 0 0 {name=M56 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 1230 0 1 {name=l221 lab=bit2_mk}
C {lab_pin.sym} 2120 1170 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l224 lab=bit2_mb}
C {nfet.sym} 0 1400 0 0 {name=M57 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=bit2_m}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=bit2_mk}
C {lab_pin.sym} 20 1400 0 1 {name=l227 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l228 lab=clki}
C {pfet.sym} 300 1400 0 0 {name=M58 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1430 0 1 {name=l229 lab=bit2_m}
C {lab_pin.sym} 320 1370 0 1 {name=l230 lab=bit2_mk}
C {lab_pin.sym} 320 1400 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l232 lab=clkb}
C {nfet.sym} 600 1400 0 0 {name=M59 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1370 0 1 {name=l233 lab=bit2_s}
C {lab_pin.sym} 620 1430 0 1 {name=l234 lab=bit2_mb}
C {lab_pin.sym} 620 1400 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l236 lab=clki}
C {pfet.sym} 900 1400 0 0 {name=M60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 1430 0 1 {name=l237 lab=bit2_s}
C {lab_pin.sym} 920 1370 0 1 {name=l238 lab=bit2_mb}
C {lab_pin.sym} 920 1400 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l240 lab=clkb}
C {nfet.sym} 1200 1400 0 0 {name=M61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1370 0 1 {name=l241 lab=q2}
C {lab_pin.sym} 1220 1430 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l244 lab=bit2_s}
C {pfet.sym} 1500 1400 0 0 {name=M62 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1430 0 1 {name=l245 lab=q2}
C {lab_pin.sym} 1520 1370 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l248 lab=bit2_s}
C {nfet.sym} 1800 1400 0 0 {name=M63 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l249 lab=bit2_sk}
C {lab_pin.sym} 1820 1430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l252 lab=q2}
C {pfet.sym} 2100 1400 0 0 {name=M64 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 1430 0 1 {name=l253 lab=bit2_sk}
C {lab_pin.sym} 2120 1370 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 2120 1400 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2080 1400 0 0 {name=l256 lab=q2}
C {nfet.sym} 0 1600 0 0 {name=M65 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=bit2_s}
C {lab_pin.sym} 20 1630 0 1 {name=l258 lab=bit2_sk}
C {lab_pin.sym} 20 1600 0 1 {name=l259 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l260 lab=clkb}
C {pfet.sym} 300 1600 0 0 {name=M66 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1630 0 1 {name=l261 lab=bit2_s}
C {lab_pin.sym} 320 1570 0 1 {name=l262 lab=bit2_sk}
C {lab_pin.sym} 320 1600 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l264 lab=clki}
C {nfet.sym} 600 1600 0 0 {name=M67 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1570 0 1 {name=l265 lab=q2b}
C {lab_pin.sym} 620 1630 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l268 lab=q2}
C {pfet.sym} 900 1600 0 0 {name=M68 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 1630 0 1 {name=l269 lab=q2b}
C {lab_pin.sym} 920 1570 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 920 1600 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l272 lab=q2}
C {nfet.sym} 1200 1600 0 0 {name=M69 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l273 lab=tog_m}
C {lab_pin.sym} 1220 1630 0 1 {name=l274 lab=nextt}
C {lab_pin.sym} 1220 1600 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l276 lab=clkb}
T {toggle flop, 1 fin with a 2/3 output inverter: drives the output stage, tb and the toggle gate} 1180 1530 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1600 0 0 {name=M70 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1630 0 1 {name=l277 lab=tog_m}
C {lab_pin.sym} 1520 1570 0 1 {name=l278 lab=nextt}
C {lab_pin.sym} 1520 1600 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=l280 lab=clki}
C {nfet.sym} 1800 1600 0 0 {name=M71 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1570 0 1 {name=l281 lab=tog_mb}
C {lab_pin.sym} 1820 1630 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1820 1600 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1780 1600 0 0 {name=l284 lab=tog_m}
C {pfet.sym} 2100 1600 0 0 {name=M72 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 1630 0 1 {name=l285 lab=tog_mb}
C {lab_pin.sym} 2120 1570 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 2120 1600 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2080 1600 0 0 {name=l288 lab=tog_m}
C {nfet.sym} 0 1800 0 0 {name=M73 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l289 lab=tog_mk}
C {lab_pin.sym} 20 1830 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l291 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l292 lab=tog_mb}
C {pfet.sym} 300 1800 0 0 {name=M74 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1830 0 1 {name=l293 lab=tog_mk}
C {lab_pin.sym} 320 1770 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 320 1800 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l296 lab=tog_mb}
C {nfet.sym} 600 1800 0 0 {name=M75 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1770 0 1 {name=l297 lab=tog_m}
C {lab_pin.sym} 620 1830 0 1 {name=l298 lab=tog_mk}
C {lab_pin.sym} 620 1800 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l300 lab=clki}
C {pfet.sym} 900 1800 0 0 {name=M76 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 1830 0 1 {name=l301 lab=tog_m}
C {lab_pin.sym} 920 1770 0 1 {name=l302 lab=tog_mk}
C {lab_pin.sym} 920 1800 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l304 lab=clkb}
C {nfet.sym} 1200 1800 0 0 {name=M77 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l305 lab=tog_s}
C {lab_pin.sym} 1220 1830 0 1 {name=l306 lab=tog_mb}
C {lab_pin.sym} 1220 1800 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l308 lab=clki}
C {pfet.sym} 1500 1800 0 0 {name=M78 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1830 0 1 {name=l309 lab=tog_s}
C {lab_pin.sym} 1520 1770 0 1 {name=l310 lab=tog_mb}
C {lab_pin.sym} 1520 1800 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l312 lab=clkb}
C {nfet.sym} 1800 1800 0 0 {name=M79 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 1770 0 1 {name=l313 lab=t}
C {lab_pin.sym} 1820 1830 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1780 1800 0 0 {name=l316 lab=tog_s}
C {pfet.sym} 2100 1800 0 0 {name=M80 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2120 1830 0 1 {name=l317 lab=t}
C {lab_pin.sym} 2120 1770 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 2120 1800 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2080 1800 0 0 {name=l320 lab=tog_s}
C {nfet.sym} 0 2000 0 0 {name=M81 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l321 lab=tog_sk}
C {lab_pin.sym} 20 2030 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l323 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l324 lab=t}
C {pfet.sym} 300 2000 0 0 {name=M82 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2030 0 1 {name=l325 lab=tog_sk}
C {lab_pin.sym} 320 1970 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 320 2000 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l328 lab=t}
C {nfet.sym} 600 2000 0 0 {name=M83 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1970 0 1 {name=l329 lab=tog_s}
C {lab_pin.sym} 620 2030 0 1 {name=l330 lab=tog_sk}
C {lab_pin.sym} 620 2000 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l332 lab=clkb}
C {pfet.sym} 900 2000 0 0 {name=M84 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2030 0 1 {name=l333 lab=tog_s}
C {lab_pin.sym} 920 1970 0 1 {name=l334 lab=tog_sk}
C {lab_pin.sym} 920 2000 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 880 2000 0 0 {name=l336 lab=clki}
C {nfet.sym} 1200 2000 0 0 {name=M85 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1970 0 1 {name=l337 lab=tb}
C {lab_pin.sym} 1220 2030 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l340 lab=t}
C {pfet.sym} 1500 2000 0 0 {name=M86 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 2030 0 1 {name=l341 lab=tb}
C {lab_pin.sym} 1520 1970 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 1520 2000 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1480 2000 0 0 {name=l344 lab=t}
C {nfet.sym} 1800 2000 0 0 {name=M87 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 1970 0 1 {name=l345 lab=tcb}
C {lab_pin.sym} 1820 2030 0 1 {name=l346 lab=tcb_x}
C {lab_pin.sym} 1820 2000 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1780 2000 0 0 {name=l348 lab=q2}
T {terminal count at state 7, 2 fins in the stack} 1780 1930 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2000 0 0 {name=M88 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 1970 0 1 {name=l349 lab=tcb_x}
C {lab_pin.sym} 2120 2030 0 1 {name=l350 lab=tcb_z}
C {lab_pin.sym} 2120 2000 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2080 2000 0 0 {name=l352 lab=q1}
C {nfet.sym} 0 2200 0 0 {name=M89 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2170 0 1 {name=l353 lab=tcb_z}
C {lab_pin.sym} 20 2230 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l355 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l356 lab=q0}
C {pfet.sym} 300 2200 0 0 {name=M90 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2230 0 1 {name=l357 lab=tcb}
C {lab_pin.sym} 320 2170 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 320 2200 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l360 lab=q2}
C {pfet.sym} 600 2200 0 0 {name=M91 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2230 0 1 {name=l361 lab=tcb}
C {lab_pin.sym} 620 2170 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 620 2200 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=l364 lab=q1}
C {pfet.sym} 900 2200 0 0 {name=M92 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2230 0 1 {name=l365 lab=tcb}
C {lab_pin.sym} 920 2170 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 920 2200 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 880 2200 0 0 {name=l368 lab=q0}
C {nfet.sym} 1200 2200 0 0 {name=M93 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2170 0 1 {name=l369 lab=tc}
C {lab_pin.sym} 1220 2230 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 1220 2200 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l372 lab=tcb}
T {1/2 fins: drives two load gates and the toggle gate} 1180 2130 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2200 0 0 {name=M94 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 2230 0 1 {name=l373 lab=tc}
C {lab_pin.sym} 1520 2170 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 1520 2200 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 1480 2200 0 0 {name=l376 lab=tcb}
C {nfet.sym} 1800 2200 0 0 {name=M95 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 2170 0 1 {name=l377 lab=carryb}
C {lab_pin.sym} 1820 2230 0 1 {name=l378 lab=carryb_x}
C {lab_pin.sym} 1820 2200 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 1780 2200 0 0 {name=l380 lab=q1}
T {carry into bit 2, 2 fins in the stack} 1780 2130 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2200 0 0 {name=M96 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 2170 0 1 {name=l381 lab=carryb_x}
C {lab_pin.sym} 2120 2230 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 2120 2200 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2080 2200 0 0 {name=l384 lab=q0}
C {pfet.sym} 0 2400 0 0 {name=M97 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2430 0 1 {name=l385 lab=carryb}
C {lab_pin.sym} 20 2370 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l388 lab=q1}
C {pfet.sym} 300 2400 0 0 {name=M98 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2430 0 1 {name=l389 lab=carryb}
C {lab_pin.sym} 320 2370 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 320 2400 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l392 lab=q0}
C {nfet.sym} 600 2400 0 0 {name=M99 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 2370 0 1 {name=l393 lab=carry}
C {lab_pin.sym} 620 2430 0 1 {name=l394 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l396 lab=carryb}
T {1 fin: one gate load} 580 2330 0 0 0.2 0.2 {}
C {pfet.sym} 900 2400 0 0 {name=M100 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2430 0 1 {name=l397 lab=carry}
C {lab_pin.sym} 920 2370 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 920 2400 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 880 2400 0 0 {name=l400 lab=carryb}
C {nfet.sym} 1200 2400 0 0 {name=M101 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2370 0 1 {name=l401 lab=load0b}
C {lab_pin.sym} 1220 2430 0 1 {name=l402 lab=load0b_x}
C {lab_pin.sym} 1220 2400 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l404 lab=tc}
T {bit 0 inverts, or loads start0 at terminal count, 1 fin} 1180 2330 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2400 0 0 {name=M102 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 2370 0 1 {name=l405 lab=load0b_x}
C {lab_pin.sym} 1520 2430 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1480 2400 0 0 {name=l408 lab=start0}
C {pfet.sym} 1800 2400 0 0 {name=M103 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2430 0 1 {name=l409 lab=load0b}
C {lab_pin.sym} 1820 2370 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1780 2400 0 0 {name=l412 lab=tc}
C {pfet.sym} 2100 2400 0 0 {name=M104 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2430 0 1 {name=l413 lab=load0b}
C {lab_pin.sym} 2120 2370 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 2120 2400 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 2080 2400 0 0 {name=l416 lab=start0}
C {nfet.sym} 0 2600 0 0 {name=M105 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l417 lab=next0}
C {lab_pin.sym} 20 2630 0 1 {name=l418 lab=next0_x}
C {lab_pin.sym} 20 2600 0 1 {name=l419 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l420 lab=q0}
T {1 fin: one flop input} -20 2530 0 0 0.2 0.2 {}
C {nfet.sym} 300 2600 0 0 {name=M106 model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 2570 0 1 {name=l421 lab=next0_x}
C {lab_pin.sym} 320 2630 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l424 lab=load0b}
C {pfet.sym} 600 2600 0 0 {name=M107 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2630 0 1 {name=l425 lab=next0}
C {lab_pin.sym} 620 2570 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 620 2600 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 580 2600 0 0 {name=l428 lab=q0}
C {pfet.sym} 900 2600 0 0 {name=M108 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2630 0 1 {name=l429 lab=next0}
C {lab_pin.sym} 920 2570 0 1 {name=l430 lab=vdd}
C {lab_pin.sym} 920 2600 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 880 2600 0 0 {name=l432 lab=load0b}
C {nfet.sym} 1200 2600 0 0 {name=M109 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2570 0 1 {name=l433 lab=xnor1}
C {lab_pin.sym} 1220 2630 0 1 {name=l434 lab=xnor1_x}
C {lab_pin.sym} 1220 2600 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 1180 2600 0 0 {name=l436 lab=q1}
T {bit 1 takes q1 xor q0, or start1 at terminal count, 1/2 fins} 1180 2530 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2600 0 0 {name=M110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 2570 0 1 {name=l437 lab=xnor1_x}
C {lab_pin.sym} 1520 2630 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 1480 2600 0 0 {name=l440 lab=q0b}
C {nfet.sym} 1800 2600 0 0 {name=M111 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 2570 0 1 {name=l441 lab=xnor1}
C {lab_pin.sym} 1820 2630 0 1 {name=l442 lab=xnor1_z}
C {lab_pin.sym} 1820 2600 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 1780 2600 0 0 {name=l444 lab=q1b}
C {nfet.sym} 2100 2600 0 0 {name=M112 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 2570 0 1 {name=l445 lab=xnor1_z}
C {lab_pin.sym} 2120 2630 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 2080 2600 0 0 {name=l448 lab=q0}
C {pfet.sym} 0 2800 0 0 {name=M113 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2830 0 1 {name=l449 lab=xnor1_t}
C {lab_pin.sym} 20 2770 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l452 lab=q1}
C {pfet.sym} 300 2800 0 0 {name=M114 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 2830 0 1 {name=l453 lab=xnor1_t}
C {lab_pin.sym} 320 2770 0 1 {name=l454 lab=vdd}
C {lab_pin.sym} 320 2800 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 280 2800 0 0 {name=l456 lab=q0b}
C {pfet.sym} 600 2800 0 0 {name=M115 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 2830 0 1 {name=l457 lab=xnor1}
C {lab_pin.sym} 620 2770 0 1 {name=l458 lab=xnor1_t}
C {lab_pin.sym} 620 2800 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=l460 lab=q1b}
C {pfet.sym} 900 2800 0 0 {name=M116 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 2830 0 1 {name=l461 lab=xnor1}
C {lab_pin.sym} 920 2770 0 1 {name=l462 lab=xnor1_t}
C {lab_pin.sym} 920 2800 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 880 2800 0 0 {name=l464 lab=q0}
C {nfet.sym} 1200 2800 0 0 {name=M117 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2770 0 1 {name=l465 lab=load1b}
C {lab_pin.sym} 1220 2830 0 1 {name=l466 lab=load1b_x}
C {lab_pin.sym} 1220 2800 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l468 lab=tc}
T {1 fin: one gate load} 1180 2730 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2800 0 0 {name=M118 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 2770 0 1 {name=l469 lab=load1b_x}
C {lab_pin.sym} 1520 2830 0 1 {name=l470 lab=vss}
C {lab_pin.sym} 1520 2800 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 1480 2800 0 0 {name=l472 lab=start1}
C {pfet.sym} 1800 2800 0 0 {name=M119 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2830 0 1 {name=l473 lab=load1b}
C {lab_pin.sym} 1820 2770 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 1820 2800 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 1780 2800 0 0 {name=l476 lab=tc}
C {pfet.sym} 2100 2800 0 0 {name=M120 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2830 0 1 {name=l477 lab=load1b}
C {lab_pin.sym} 2120 2770 0 1 {name=l478 lab=vdd}
C {lab_pin.sym} 2120 2800 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 2080 2800 0 0 {name=l480 lab=start1}
C {nfet.sym} 0 3000 0 0 {name=M121 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l481 lab=next1}
C {lab_pin.sym} 20 3030 0 1 {name=l482 lab=next1_x}
C {lab_pin.sym} 20 3000 0 1 {name=l483 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l484 lab=xnor1}
T {1 fin: one flop input} -20 2930 0 0 0.2 0.2 {}
C {nfet.sym} 300 3000 0 0 {name=M122 model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 2970 0 1 {name=l485 lab=next1_x}
C {lab_pin.sym} 320 3030 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 320 3000 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l488 lab=load1b}
C {pfet.sym} 600 3000 0 0 {name=M123 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 3030 0 1 {name=l489 lab=next1}
C {lab_pin.sym} 620 2970 0 1 {name=l490 lab=vdd}
C {lab_pin.sym} 620 3000 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 580 3000 0 0 {name=l492 lab=xnor1}
C {pfet.sym} 900 3000 0 0 {name=M124 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 3030 0 1 {name=l493 lab=next1}
C {lab_pin.sym} 920 2970 0 1 {name=l494 lab=vdd}
C {lab_pin.sym} 920 3000 0 1 {name=l495 lab=vdd}
C {lab_pin.sym} 880 3000 0 0 {name=l496 lab=load1b}
C {nfet.sym} 1200 3000 0 0 {name=M125 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2970 0 1 {name=l497 lab=next2}
C {lab_pin.sym} 1220 3030 0 1 {name=l498 lab=next2_x}
C {lab_pin.sym} 1220 3000 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 1180 3000 0 0 {name=l500 lab=q2}
T {bit 2 takes q2 xor carry and wraps from 7 to 0 by itself, 1/2 fins} 1180 2930 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3000 0 0 {name=M126 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 2970 0 1 {name=l501 lab=next2_x}
C {lab_pin.sym} 1520 3030 0 1 {name=l502 lab=vss}
C {lab_pin.sym} 1520 3000 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 1480 3000 0 0 {name=l504 lab=carry}
C {nfet.sym} 1800 3000 0 0 {name=M127 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 2970 0 1 {name=l505 lab=next2}
C {lab_pin.sym} 1820 3030 0 1 {name=l506 lab=next2_z}
C {lab_pin.sym} 1820 3000 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 1780 3000 0 0 {name=l508 lab=q2b}
C {nfet.sym} 2100 3000 0 0 {name=M128 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 2970 0 1 {name=l509 lab=next2_z}
C {lab_pin.sym} 2120 3030 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 2120 3000 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 2080 3000 0 0 {name=l512 lab=carryb}
C {pfet.sym} 0 3200 0 0 {name=M129 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 3230 0 1 {name=l513 lab=next2_t}
C {lab_pin.sym} 20 3170 0 1 {name=l514 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l516 lab=q2}
C {pfet.sym} 300 3200 0 0 {name=M130 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 3230 0 1 {name=l517 lab=next2_t}
C {lab_pin.sym} 320 3170 0 1 {name=l518 lab=vdd}
C {lab_pin.sym} 320 3200 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 280 3200 0 0 {name=l520 lab=carry}
C {pfet.sym} 600 3200 0 0 {name=M131 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 3230 0 1 {name=l521 lab=next2}
C {lab_pin.sym} 620 3170 0 1 {name=l522 lab=next2_t}
C {lab_pin.sym} 620 3200 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 580 3200 0 0 {name=l524 lab=q2b}
C {pfet.sym} 900 3200 0 0 {name=M132 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 3230 0 1 {name=l525 lab=next2}
C {lab_pin.sym} 920 3170 0 1 {name=l526 lab=next2_t}
C {lab_pin.sym} 920 3200 0 1 {name=l527 lab=vdd}
C {lab_pin.sym} 880 3200 0 0 {name=l528 lab=carryb}
C {nfet.sym} 1200 3200 0 0 {name=M133 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 3170 0 1 {name=l529 lab=nextt}
C {lab_pin.sym} 1220 3230 0 1 {name=l530 lab=nextt_x}
C {lab_pin.sym} 1220 3200 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l532 lab=t}
T {toggle input t xor tc, 1/2 fins} 1180 3130 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3200 0 0 {name=M134 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 3170 0 1 {name=l533 lab=nextt_x}
C {lab_pin.sym} 1520 3230 0 1 {name=l534 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l535 lab=vss}
C {lab_pin.sym} 1480 3200 0 0 {name=l536 lab=tc}
C {nfet.sym} 1800 3200 0 0 {name=M135 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 3170 0 1 {name=l537 lab=nextt}
C {lab_pin.sym} 1820 3230 0 1 {name=l538 lab=nextt_z}
C {lab_pin.sym} 1820 3200 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 1780 3200 0 0 {name=l540 lab=tb}
C {nfet.sym} 2100 3200 0 0 {name=M136 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 3170 0 1 {name=l541 lab=nextt_z}
C {lab_pin.sym} 2120 3230 0 1 {name=l542 lab=vss}
C {lab_pin.sym} 2120 3200 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 2080 3200 0 0 {name=l544 lab=tcb}
C {pfet.sym} 0 3400 0 0 {name=M137 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 3430 0 1 {name=l545 lab=nextt_t}
C {lab_pin.sym} 20 3370 0 1 {name=l546 lab=vdd}
C {lab_pin.sym} 20 3400 0 1 {name=l547 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l548 lab=t}
C {pfet.sym} 300 3400 0 0 {name=M138 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 3430 0 1 {name=l549 lab=nextt_t}
C {lab_pin.sym} 320 3370 0 1 {name=l550 lab=vdd}
C {lab_pin.sym} 320 3400 0 1 {name=l551 lab=vdd}
C {lab_pin.sym} 280 3400 0 0 {name=l552 lab=tc}
C {pfet.sym} 600 3400 0 0 {name=M139 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 3430 0 1 {name=l553 lab=nextt}
C {lab_pin.sym} 620 3370 0 1 {name=l554 lab=nextt_t}
C {lab_pin.sym} 620 3400 0 1 {name=l555 lab=vdd}
C {lab_pin.sym} 580 3400 0 0 {name=l556 lab=tb}
C {pfet.sym} 900 3400 0 0 {name=M140 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 3430 0 1 {name=l557 lab=nextt}
C {lab_pin.sym} 920 3370 0 1 {name=l558 lab=nextt_t}
C {lab_pin.sym} 920 3400 0 1 {name=l559 lab=vdd}
C {lab_pin.sym} 880 3400 0 0 {name=l560 lab=tcb}
C {nfet.sym} 1200 3400 0 0 {name=M141 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 3370 0 1 {name=l561 lab=fbd}
C {lab_pin.sym} 1220 3430 0 1 {name=l562 lab=vss}
C {lab_pin.sym} 1220 3400 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 1180 3400 0 0 {name=l564 lab=t}
T {output stage, same as refbuf: 2/3 then 4/6 fins into one mixer input} 1180 3330 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3400 0 0 {name=M142 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1520 3430 0 1 {name=l565 lab=fbd}
C {lab_pin.sym} 1520 3370 0 1 {name=l566 lab=vdd}
C {lab_pin.sym} 1520 3400 0 1 {name=l567 lab=vdd}
C {lab_pin.sym} 1480 3400 0 0 {name=l568 lab=t}
C {nfet.sym} 1800 3400 0 0 {name=M143 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 3370 0 1 {name=l569 lab=fb}
C {lab_pin.sym} 1820 3430 0 1 {name=l570 lab=vss}
C {lab_pin.sym} 1820 3400 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 1780 3400 0 0 {name=l572 lab=fbd}
C {pfet.sym} 2100 3400 0 0 {name=M144 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2120 3430 0 1 {name=l573 lab=fb}
C {lab_pin.sym} 2120 3370 0 1 {name=l574 lab=vdd}
C {lab_pin.sym} 2120 3400 0 1 {name=l575 lab=vdd}
C {lab_pin.sym} 2080 3400 0 0 {name=l576 lab=fbd}
C {cap.sym} 0 3800 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 0 3770 0 0 {name=l577 lab=clkb}
C {lab_pin.sym} 0 3830 0 0 {name=l578 lab=vss}
C {cap.sym} 300 3800 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 300 3770 0 0 {name=l579 lab=clki}
C {lab_pin.sym} 300 3830 0 0 {name=l580 lab=vss}
C {cap.sym} 600 3800 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 600 3770 0 0 {name=l581 lab=ratio0b}
C {lab_pin.sym} 600 3830 0 0 {name=l582 lab=vss}
C {cap.sym} 900 3800 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 900 3770 0 0 {name=l583 lab=start1}
C {lab_pin.sym} 900 3830 0 0 {name=l584 lab=vss}
C {cap.sym} 1200 3800 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1200 3770 0 0 {name=l585 lab=start1_x}
C {lab_pin.sym} 1200 3830 0 0 {name=l586 lab=vss}
C {cap.sym} 1500 3800 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1500 3770 0 0 {name=l587 lab=start0}
C {lab_pin.sym} 1500 3830 0 0 {name=l588 lab=vss}
C {cap.sym} 1800 3800 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1800 3770 0 0 {name=l589 lab=start0_x}
C {lab_pin.sym} 1800 3830 0 0 {name=l590 lab=vss}
C {cap.sym} 2100 3800 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 2100 3770 0 0 {name=l591 lab=bit0_m}
C {lab_pin.sym} 2100 3830 0 0 {name=l592 lab=vss}
C {cap.sym} 0 3920 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 0 3890 0 0 {name=l593 lab=next0}
C {lab_pin.sym} 0 3950 0 0 {name=l594 lab=vss}
C {cap.sym} 300 3920 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 300 3890 0 0 {name=l595 lab=bit0_mb}
C {lab_pin.sym} 300 3950 0 0 {name=l596 lab=vss}
C {cap.sym} 600 3920 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 600 3890 0 0 {name=l597 lab=bit0_mk}
C {lab_pin.sym} 600 3950 0 0 {name=l598 lab=vss}
C {cap.sym} 900 3920 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 900 3890 0 0 {name=l599 lab=bit0_s}
C {lab_pin.sym} 900 3950 0 0 {name=l600 lab=vss}
C {cap.sym} 1200 3920 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 1200 3890 0 0 {name=l601 lab=q0}
C {lab_pin.sym} 1200 3950 0 0 {name=l602 lab=vss}
C {cap.sym} 1500 3920 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 1500 3890 0 0 {name=l603 lab=bit0_sk}
C {lab_pin.sym} 1500 3950 0 0 {name=l604 lab=vss}
C {cap.sym} 1800 3920 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1800 3890 0 0 {name=l605 lab=q0b}
C {lab_pin.sym} 1800 3950 0 0 {name=l606 lab=vss}
C {cap.sym} 2100 3920 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 2100 3890 0 0 {name=l607 lab=bit1_m}
C {lab_pin.sym} 2100 3950 0 0 {name=l608 lab=vss}
C {cap.sym} 0 4040 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 0 4010 0 0 {name=l609 lab=next1}
C {lab_pin.sym} 0 4070 0 0 {name=l610 lab=vss}
C {cap.sym} 300 4040 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 300 4010 0 0 {name=l611 lab=bit1_mb}
C {lab_pin.sym} 300 4070 0 0 {name=l612 lab=vss}
C {cap.sym} 600 4040 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 600 4010 0 0 {name=l613 lab=bit1_mk}
C {lab_pin.sym} 600 4070 0 0 {name=l614 lab=vss}
C {cap.sym} 900 4040 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 900 4010 0 0 {name=l615 lab=bit1_s}
C {lab_pin.sym} 900 4070 0 0 {name=l616 lab=vss}
C {cap.sym} 1200 4040 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 1200 4010 0 0 {name=l617 lab=q1}
C {lab_pin.sym} 1200 4070 0 0 {name=l618 lab=vss}
C {cap.sym} 1500 4040 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 1500 4010 0 0 {name=l619 lab=bit1_sk}
C {lab_pin.sym} 1500 4070 0 0 {name=l620 lab=vss}
C {cap.sym} 1800 4040 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 1800 4010 0 0 {name=l621 lab=q1b}
C {lab_pin.sym} 1800 4070 0 0 {name=l622 lab=vss}
C {cap.sym} 2100 4040 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 2100 4010 0 0 {name=l623 lab=bit2_m}
C {lab_pin.sym} 2100 4070 0 0 {name=l624 lab=vss}
C {cap.sym} 0 4160 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 0 4130 0 0 {name=l625 lab=next2}
C {lab_pin.sym} 0 4190 0 0 {name=l626 lab=vss}
C {cap.sym} 300 4160 0 0 {name=C26 value=\{cwire\}}
C {lab_pin.sym} 300 4130 0 0 {name=l627 lab=bit2_mb}
C {lab_pin.sym} 300 4190 0 0 {name=l628 lab=vss}
C {cap.sym} 600 4160 0 0 {name=C27 value=\{cwire\}}
C {lab_pin.sym} 600 4130 0 0 {name=l629 lab=bit2_mk}
C {lab_pin.sym} 600 4190 0 0 {name=l630 lab=vss}
C {cap.sym} 900 4160 0 0 {name=C28 value=\{cwire\}}
C {lab_pin.sym} 900 4130 0 0 {name=l631 lab=bit2_s}
C {lab_pin.sym} 900 4190 0 0 {name=l632 lab=vss}
C {cap.sym} 1200 4160 0 0 {name=C29 value=\{cwire\}}
C {lab_pin.sym} 1200 4130 0 0 {name=l633 lab=q2}
C {lab_pin.sym} 1200 4190 0 0 {name=l634 lab=vss}
C {cap.sym} 1500 4160 0 0 {name=C30 value=\{cwire\}}
C {lab_pin.sym} 1500 4130 0 0 {name=l635 lab=bit2_sk}
C {lab_pin.sym} 1500 4190 0 0 {name=l636 lab=vss}
C {cap.sym} 1800 4160 0 0 {name=C31 value=\{cwire\}}
C {lab_pin.sym} 1800 4130 0 0 {name=l637 lab=q2b}
C {lab_pin.sym} 1800 4190 0 0 {name=l638 lab=vss}
C {cap.sym} 2100 4160 0 0 {name=C32 value=\{cwire\}}
C {lab_pin.sym} 2100 4130 0 0 {name=l639 lab=tog_m}
C {lab_pin.sym} 2100 4190 0 0 {name=l640 lab=vss}
C {cap.sym} 0 4280 0 0 {name=C33 value=\{cwire\}}
C {lab_pin.sym} 0 4250 0 0 {name=l641 lab=nextt}
C {lab_pin.sym} 0 4310 0 0 {name=l642 lab=vss}
C {cap.sym} 300 4280 0 0 {name=C34 value=\{cwire\}}
C {lab_pin.sym} 300 4250 0 0 {name=l643 lab=tog_mb}
C {lab_pin.sym} 300 4310 0 0 {name=l644 lab=vss}
C {cap.sym} 600 4280 0 0 {name=C35 value=\{cwire\}}
C {lab_pin.sym} 600 4250 0 0 {name=l645 lab=tog_mk}
C {lab_pin.sym} 600 4310 0 0 {name=l646 lab=vss}
C {cap.sym} 900 4280 0 0 {name=C36 value=\{cwire\}}
C {lab_pin.sym} 900 4250 0 0 {name=l647 lab=tog_s}
C {lab_pin.sym} 900 4310 0 0 {name=l648 lab=vss}
C {cap.sym} 1200 4280 0 0 {name=C37 value=\{cwire\}}
C {lab_pin.sym} 1200 4250 0 0 {name=l649 lab=t}
C {lab_pin.sym} 1200 4310 0 0 {name=l650 lab=vss}
C {cap.sym} 1500 4280 0 0 {name=C38 value=\{cwire\}}
C {lab_pin.sym} 1500 4250 0 0 {name=l651 lab=tog_sk}
C {lab_pin.sym} 1500 4310 0 0 {name=l652 lab=vss}
C {cap.sym} 1800 4280 0 0 {name=C39 value=\{cwire\}}
C {lab_pin.sym} 1800 4250 0 0 {name=l653 lab=tb}
C {lab_pin.sym} 1800 4310 0 0 {name=l654 lab=vss}
C {cap.sym} 2100 4280 0 0 {name=C40 value=\{cwire\}}
C {lab_pin.sym} 2100 4250 0 0 {name=l655 lab=tcb}
C {lab_pin.sym} 2100 4310 0 0 {name=l656 lab=vss}
C {cap.sym} 0 4400 0 0 {name=C41 value=\{cwire\}}
C {lab_pin.sym} 0 4370 0 0 {name=l657 lab=tcb_x}
C {lab_pin.sym} 0 4430 0 0 {name=l658 lab=vss}
C {cap.sym} 300 4400 0 0 {name=C42 value=\{cwire\}}
C {lab_pin.sym} 300 4370 0 0 {name=l659 lab=tcb_z}
C {lab_pin.sym} 300 4430 0 0 {name=l660 lab=vss}
C {cap.sym} 600 4400 0 0 {name=C43 value=\{cwire\}}
C {lab_pin.sym} 600 4370 0 0 {name=l661 lab=tc}
C {lab_pin.sym} 600 4430 0 0 {name=l662 lab=vss}
C {cap.sym} 900 4400 0 0 {name=C44 value=\{cwire\}}
C {lab_pin.sym} 900 4370 0 0 {name=l663 lab=carryb}
C {lab_pin.sym} 900 4430 0 0 {name=l664 lab=vss}
C {cap.sym} 1200 4400 0 0 {name=C45 value=\{cwire\}}
C {lab_pin.sym} 1200 4370 0 0 {name=l665 lab=carryb_x}
C {lab_pin.sym} 1200 4430 0 0 {name=l666 lab=vss}
C {cap.sym} 1500 4400 0 0 {name=C46 value=\{cwire\}}
C {lab_pin.sym} 1500 4370 0 0 {name=l667 lab=carry}
C {lab_pin.sym} 1500 4430 0 0 {name=l668 lab=vss}
C {cap.sym} 1800 4400 0 0 {name=C47 value=\{cwire\}}
C {lab_pin.sym} 1800 4370 0 0 {name=l669 lab=load0b}
C {lab_pin.sym} 1800 4430 0 0 {name=l670 lab=vss}
C {cap.sym} 2100 4400 0 0 {name=C48 value=\{cwire\}}
C {lab_pin.sym} 2100 4370 0 0 {name=l671 lab=load0b_x}
C {lab_pin.sym} 2100 4430 0 0 {name=l672 lab=vss}
C {cap.sym} 0 4520 0 0 {name=C49 value=\{cwire\}}
C {lab_pin.sym} 0 4490 0 0 {name=l673 lab=next0_x}
C {lab_pin.sym} 0 4550 0 0 {name=l674 lab=vss}
C {cap.sym} 300 4520 0 0 {name=C50 value=\{cwire\}}
C {lab_pin.sym} 300 4490 0 0 {name=l675 lab=xnor1}
C {lab_pin.sym} 300 4550 0 0 {name=l676 lab=vss}
C {cap.sym} 600 4520 0 0 {name=C51 value=\{cwire\}}
C {lab_pin.sym} 600 4490 0 0 {name=l677 lab=xnor1_x}
C {lab_pin.sym} 600 4550 0 0 {name=l678 lab=vss}
C {cap.sym} 900 4520 0 0 {name=C52 value=\{cwire\}}
C {lab_pin.sym} 900 4490 0 0 {name=l679 lab=xnor1_z}
C {lab_pin.sym} 900 4550 0 0 {name=l680 lab=vss}
C {cap.sym} 1200 4520 0 0 {name=C53 value=\{cwire\}}
C {lab_pin.sym} 1200 4490 0 0 {name=l681 lab=xnor1_t}
C {lab_pin.sym} 1200 4550 0 0 {name=l682 lab=vss}
C {cap.sym} 1500 4520 0 0 {name=C54 value=\{cwire\}}
C {lab_pin.sym} 1500 4490 0 0 {name=l683 lab=load1b}
C {lab_pin.sym} 1500 4550 0 0 {name=l684 lab=vss}
C {cap.sym} 1800 4520 0 0 {name=C55 value=\{cwire\}}
C {lab_pin.sym} 1800 4490 0 0 {name=l685 lab=load1b_x}
C {lab_pin.sym} 1800 4550 0 0 {name=l686 lab=vss}
C {cap.sym} 2100 4520 0 0 {name=C56 value=\{cwire\}}
C {lab_pin.sym} 2100 4490 0 0 {name=l687 lab=next1_x}
C {lab_pin.sym} 2100 4550 0 0 {name=l688 lab=vss}
C {cap.sym} 0 4640 0 0 {name=C57 value=\{cwire\}}
C {lab_pin.sym} 0 4610 0 0 {name=l689 lab=next2_x}
C {lab_pin.sym} 0 4670 0 0 {name=l690 lab=vss}
C {cap.sym} 300 4640 0 0 {name=C58 value=\{cwire\}}
C {lab_pin.sym} 300 4610 0 0 {name=l691 lab=next2_z}
C {lab_pin.sym} 300 4670 0 0 {name=l692 lab=vss}
C {cap.sym} 600 4640 0 0 {name=C59 value=\{cwire\}}
C {lab_pin.sym} 600 4610 0 0 {name=l693 lab=next2_t}
C {lab_pin.sym} 600 4670 0 0 {name=l694 lab=vss}
C {cap.sym} 900 4640 0 0 {name=C60 value=\{cwire\}}
C {lab_pin.sym} 900 4610 0 0 {name=l695 lab=nextt_x}
C {lab_pin.sym} 900 4670 0 0 {name=l696 lab=vss}
C {cap.sym} 1200 4640 0 0 {name=C61 value=\{cwire\}}
C {lab_pin.sym} 1200 4610 0 0 {name=l697 lab=nextt_z}
C {lab_pin.sym} 1200 4670 0 0 {name=l698 lab=vss}
C {cap.sym} 1500 4640 0 0 {name=C62 value=\{cwire\}}
C {lab_pin.sym} 1500 4610 0 0 {name=l699 lab=nextt_t}
C {lab_pin.sym} 1500 4670 0 0 {name=l700 lab=vss}
C {cap.sym} 1800 4640 0 0 {name=C63 value=\{cwire\}}
C {lab_pin.sym} 1800 4610 0 0 {name=l701 lab=fbd}
C {lab_pin.sym} 1800 4670 0 0 {name=l702 lab=vss}
T {cwire on every internal net} 0 3720 0 0 0.2 0.2 {}
