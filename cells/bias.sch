v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=bias_fast}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=M1a model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=core_p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 x 8 fins: the core runs near 38 uA, where the tempco is flattest} 30 40 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=M1b model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=core_p1}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=M2a model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=core_p2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=M2b model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=ngate}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=core_p2}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=M3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=ngate}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {2 fins} 830 40 0 0 0.15 0.15 {}
C {nfet.sym} 1000 0 0 0 {name=M4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=core_r}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {4 times M3} 1030 40 0 0 0.15 0.15 {}
C {res.sym} 1200 0 0 0 {name=R1 value=\{3k*rscale\}}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=core_r}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=vss}
T {3k sets the core current} 1230 40 0 0 0.15 0.15 {}
C {pfet.sym} 1400 0 0 0 {name=M5a model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=out_p1}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=vdd}
T {half of the core current, 20 uA} 1430 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=M5b model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=vbn_raw}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=out_p1}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=M6a model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 170 0 1 {name=l35 lab=vbn_raw}
C {lab_pin.sym} 180 200 0 0 {name=l36 lab=vbn_raw}
C {lab_pin.sym} 220 230 0 1 {name=l37 lab=vbn_mid}
C {lab_pin.sym} 220 200 0 1 {name=l38 lab=vss}
T {4 reference units at 20 uA, so a unit gives 5 uA} 230 240 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=M6b model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 170 0 1 {name=l39 lab=vbn_mid}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=vbn_raw}
C {lab_pin.sym} 420 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l42 lab=vss}
T {1 fin: a flat trickle of about 2 uA that starts the cdac branch and sets nothing} 630 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=M7a model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=vbp_raw}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=vbn_raw}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=vbp_mid}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vss}
C {nfet.sym} 800 200 0 0 {name=M7b model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l47 lab=vbp_mid}
C {lab_pin.sym} 780 200 0 0 {name=l48 lab=vbn_raw}
C {lab_pin.sym} 820 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l50 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=M8a model=pmos_lvt nfin=160}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=vbp_diode_mid}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=vbp_raw}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l54 lab=vdd}
T {160 fins: the cdac legs run near 0.2 uA a fin, and the low drop leaves MF its drain voltage} 1030 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=M8b model=pmos_lvt nfin=160}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=vbp_raw}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=vbp_raw}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=vbp_diode_mid}
C {lab_pin.sym} 1220 200 0 1 {name=l58 lab=vdd}
C {res.sym} 1400 200 0 0 {name=R3 value=\{320k*rscale\}}
C {lab_pin.sym} 1400 170 0 0 {name=l59 lab=vbp_raw}
C {lab_pin.sym} 1400 230 0 0 {name=l60 lab=vbp}
T {320k with 5 pF: pole near 100 kHz, and a small C lets the start-up current slew it fast} 1430 240 0 0 0.15 0.15 {}
C {cap.sym} 0 400 0 0 {name=C1 value=\{5p*cscale\}}
C {lab_pin.sym} 0 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l62 lab=vbp}
C {nfet.sym} 200 400 0 0 {name=M9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 370 0 1 {name=l63 lab=vbp_raw}
C {lab_pin.sym} 180 400 0 0 {name=l64 lab=bias_fast}
C {lab_pin.sym} 220 430 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 220 400 0 1 {name=l66 lab=vss}
T {2 fins each: with the bypass on, the 30 uA diode current slews the 5 pF} 230 440 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=M10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 430 0 1 {name=l67 lab=vbp_raw}
C {lab_pin.sym} 380 400 0 0 {name=l68 lab=fast_b}
C {lab_pin.sym} 420 370 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 420 400 0 1 {name=l70 lab=vdd}
C {res.sym} 600 400 0 0 {name=R4 value=\{320k*rscale\}}
C {lab_pin.sym} 600 370 0 0 {name=l71 lab=vbn_raw}
C {lab_pin.sym} 600 430 0 0 {name=l72 lab=vbn}
C {cap.sym} 800 400 0 0 {name=C2 value=\{5p*cscale\}}
C {lab_pin.sym} 800 370 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 800 430 0 0 {name=l74 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=M11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 370 0 1 {name=l75 lab=vbn_raw}
C {lab_pin.sym} 980 400 0 0 {name=l76 lab=bias_fast}
C {lab_pin.sym} 1020 430 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} 1020 400 0 1 {name=l78 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=M12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 430 0 1 {name=l79 lab=vbn_raw}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=fast_b}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 1220 400 0 1 {name=l82 lab=vdd}
C {nfet.sym} 1400 400 0 0 {name=M13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 370 0 1 {name=l83 lab=fast_b}
C {lab_pin.sym} 1380 400 0 0 {name=l84 lab=bias_fast}
C {lab_pin.sym} 1420 430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l86 lab=vss}
C {pfet.sym} 0 600 0 0 {name=M14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=fast_b}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=bias_fast}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l90 lab=vdd}
C {pfet.sym} 200 600 0 0 {name=M15a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 630 0 1 {name=l91 lab=start_p1}
C {lab_pin.sym} 180 600 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 220 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l94 lab=vdd}
T {rvt 4 in series: weak, a few uA} 230 640 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=M15b model=pmos_rvt nfin=1}
C {lab_pin.sym} 420 630 0 1 {name=l95 lab=start_p2}
C {lab_pin.sym} 380 600 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 420 570 0 1 {name=l97 lab=start_p1}
C {lab_pin.sym} 420 600 0 1 {name=l98 lab=vdd}
C {pfet.sym} 600 600 0 0 {name=M15c model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 630 0 1 {name=l99 lab=start_p3}
C {lab_pin.sym} 580 600 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 620 570 0 1 {name=l101 lab=start_p2}
C {lab_pin.sym} 620 600 0 1 {name=l102 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=M15d model=pmos_rvt nfin=1}
C {lab_pin.sym} 820 630 0 1 {name=l103 lab=start}
C {lab_pin.sym} 780 600 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=start_p3}
C {lab_pin.sym} 820 600 0 1 {name=l106 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=M16 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1020 570 0 1 {name=l107 lab=start}
C {lab_pin.sym} 980 600 0 0 {name=l108 lab=ngate}
C {lab_pin.sym} 1020 630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l110 lab=vss}
T {8 fins slvt: beats the pull-up once ngate rises} 1030 640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=M17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l111 lab=pgate}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=start}
C {lab_pin.sym} 1220 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l114 lab=vss}
T {1 fin: pulls pgate down from the zero state} 1230 640 0 0 0.15 0.15 {}
C {nfet.sym} 1400 600 0 0 {name=M18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 570 0 1 {name=l115 lab=enb}
C {lab_pin.sym} 1380 600 0 0 {name=l116 lab=en}
C {lab_pin.sym} 1420 630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l118 lab=vss}
C {pfet.sym} 0 800 0 0 {name=M19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l119 lab=enb}
C {lab_pin.sym} -20 800 0 0 {name=l120 lab=en}
C {lab_pin.sym} 20 770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l122 lab=vdd}
C {pfet.sym} 200 800 0 0 {name=M20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 830 0 1 {name=l123 lab=pgate}
C {lab_pin.sym} 180 800 0 0 {name=l124 lab=en}
C {lab_pin.sym} 220 770 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l126 lab=vdd}
T {off clamps for en = 0} 230 840 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=M21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 830 0 1 {name=l127 lab=vbp_raw}
C {lab_pin.sym} 380 800 0 0 {name=l128 lab=en}
C {lab_pin.sym} 420 770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l130 lab=vdd}
C {pfet.sym} 600 800 0 0 {name=M22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 830 0 1 {name=l131 lab=vbp}
C {lab_pin.sym} 580 800 0 0 {name=l132 lab=en}
C {lab_pin.sym} 620 770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l134 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=M23 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 770 0 1 {name=l135 lab=ngate}
C {lab_pin.sym} 780 800 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 820 830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l138 lab=vss}
C {nfet.sym} 1000 800 0 0 {name=M24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 770 0 1 {name=l139 lab=vbn_raw}
C {lab_pin.sym} 980 800 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1020 830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l142 lab=vss}
C {nfet.sym} 1200 800 0 0 {name=M25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 770 0 1 {name=l143 lab=vbn}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 1220 830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l146 lab=vss}
C {nfet.sym} 1400 800 0 0 {name=M26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 770 0 1 {name=l147 lab=start}
C {lab_pin.sym} 1380 800 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 1420 830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l150 lab=vss}
C {cap.sym} 0 1000 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 0 970 0 0 {name=l151 lab=core_p1}
C {lab_pin.sym} 0 1030 0 0 {name=l152 lab=vss}
C {cap.sym} 200 1000 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 970 0 0 {name=l153 lab=pgate}
C {lab_pin.sym} 200 1030 0 0 {name=l154 lab=vss}
C {cap.sym} 400 1000 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 400 970 0 0 {name=l155 lab=core_p2}
C {lab_pin.sym} 400 1030 0 0 {name=l156 lab=vss}
C {cap.sym} 600 1000 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 600 970 0 0 {name=l157 lab=ngate}
C {lab_pin.sym} 600 1030 0 0 {name=l158 lab=vss}
C {cap.sym} 800 1000 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 800 970 0 0 {name=l159 lab=core_r}
C {lab_pin.sym} 800 1030 0 0 {name=l160 lab=vss}
C {cap.sym} 1000 1000 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1000 970 0 0 {name=l161 lab=out_p1}
C {lab_pin.sym} 1000 1030 0 0 {name=l162 lab=vss}
C {cap.sym} 1200 1000 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1200 970 0 0 {name=l163 lab=vbn_raw}
C {lab_pin.sym} 1200 1030 0 0 {name=l164 lab=vss}
C {cap.sym} 1400 1000 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1400 970 0 0 {name=l165 lab=vbn_mid}
C {lab_pin.sym} 1400 1030 0 0 {name=l166 lab=vss}
C {cap.sym} 0 1200 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 0 {name=l167 lab=vbp_raw}
C {lab_pin.sym} 0 1230 0 0 {name=l168 lab=vss}
C {cap.sym} 200 1200 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 200 1170 0 0 {name=l169 lab=vbp_mid}
C {lab_pin.sym} 200 1230 0 0 {name=l170 lab=vss}
C {cap.sym} 400 1200 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 400 1170 0 0 {name=l171 lab=vbp_diode_mid}
C {lab_pin.sym} 400 1230 0 0 {name=l172 lab=vss}
C {cap.sym} 600 1200 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 600 1170 0 0 {name=l173 lab=fast_b}
C {lab_pin.sym} 600 1230 0 0 {name=l174 lab=vss}
C {cap.sym} 800 1200 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 800 1170 0 0 {name=l175 lab=start_p1}
C {lab_pin.sym} 800 1230 0 0 {name=l176 lab=vss}
C {cap.sym} 1000 1200 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l177 lab=start_p2}
C {lab_pin.sym} 1000 1230 0 0 {name=l178 lab=vss}
C {cap.sym} 1200 1200 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1200 1170 0 0 {name=l179 lab=start_p3}
C {lab_pin.sym} 1200 1230 0 0 {name=l180 lab=vss}
C {cap.sym} 1400 1200 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1400 1170 0 0 {name=l181 lab=start}
C {lab_pin.sym} 1400 1230 0 0 {name=l182 lab=vss}
C {cap.sym} 0 1400 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 0 1430 0 0 {name=l184 lab=vss}
C {pfet.sym} 0 1600 0 0 {name=M27a model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1630 0 1 {name=l185 lab=dio_p1}
C {lab_pin.sym} -20 1600 0 0 {name=l186 lab=pgate}
C {lab_pin.sym} 20 1570 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l188 lab=vdd}
T {cdac branch: a few uA from the core into two stacked diodes} 30 1640 0 0 0.15 0.15 {}
C {pfet.sym} 200 1600 0 0 {name=M27b model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1630 0 1 {name=l189 lab=vd}
C {lab_pin.sym} 180 1600 0 0 {name=l190 lab=pgate}
C {lab_pin.sym} 220 1570 0 1 {name=l191 lab=dio_p1}
C {lab_pin.sym} 220 1600 0 1 {name=l192 lab=vdd}
C {nfet.sym} 400 1600 0 0 {name=M28a model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 1570 0 1 {name=l193 lab=vd}
C {lab_pin.sym} 380 1600 0 0 {name=l194 lab=vd}
C {lab_pin.sym} 420 1630 0 1 {name=l195 lab=vdm}
C {lab_pin.sym} 420 1600 0 1 {name=l196 lab=vss}
T {two lvt diodes: vd is about two thresholds and falls with temperature} 430 1640 0 0 0.15 0.15 {}
C {nfet.sym} 600 1600 0 0 {name=M28b model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 1570 0 1 {name=l197 lab=vdm}
C {lab_pin.sym} 580 1600 0 0 {name=l198 lab=vdm}
C {lab_pin.sym} 620 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l200 lab=vss}
C {nfet.sym} 800 1600 0 0 {name=MF model=nmos_slvt nfin=6}
C {lab_pin.sym} 820 1570 0 1 {name=l201 lab=vbp_raw}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=vd}
C {lab_pin.sym} 820 1630 0 1 {name=l203 lab=ctat_s}
C {lab_pin.sym} 820 1600 0 1 {name=l204 lab=vss}
T {slvt follower: ctat_s = vd less one threshold, about 0.2 V, falling 0.3 mV/K} 830 1640 0 0 0.15 0.15 {}
C {res.sym} 1000 1600 0 0 {name=RC value=\{6.5k*rscale\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l205 lab=ctat_s}
C {lab_pin.sym} 1000 1630 0 0 {name=l206 lab=vss}
T {6.5k: 30 uA into the vbp diode at typical, 23 % less at 125 C than at -40 C, which offsets most of the ring's speed-up} 1030 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1600 0 0 {name=M29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l207 lab=vd}
C {lab_pin.sym} 1180 1600 0 0 {name=l208 lab=enb}
C {lab_pin.sym} 1220 1630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l210 lab=vss}
T {off clamp for en = 0} 1230 1640 0 0 0.15 0.15 {}
C {cap.sym} 0 1800 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 0 1770 0 0 {name=l211 lab=dio_p1}
C {lab_pin.sym} 0 1830 0 0 {name=l212 lab=vss}
C {cap.sym} 200 1800 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 200 1770 0 0 {name=l213 lab=vd}
C {lab_pin.sym} 200 1830 0 0 {name=l214 lab=vss}
C {cap.sym} 400 1800 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 400 1770 0 0 {name=l215 lab=vdm}
C {lab_pin.sym} 400 1830 0 0 {name=l216 lab=vss}
C {cap.sym} 600 1800 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 600 1770 0 0 {name=l217 lab=ctat_s}
C {lab_pin.sym} 600 1830 0 0 {name=l218 lab=vss}
C {pfet.sym} 0 2000 0 0 {name=M30 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2030 0 1 {name=l219 lab=core_p1}
C {lab_pin.sym} -20 2000 0 0 {name=l220 lab=en}
C {lab_pin.sym} 20 1970 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l222 lab=vdd}
T {ties core_p1 to vdd while en is low, because M1a and M1b are both off then and leave it without a DC path} 30 2040 0 0 0.15 0.15 {}
