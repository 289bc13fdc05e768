v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ictl}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=en}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out1}
C {opin.sym} -400 -80 0 0 {name=p4 lab=out2}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out3}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ictl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ictl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=diode_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 x 64 fins: ictl sits at 0.22 to 0.30 V over 55 to 200 uA} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=M2 model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=diode_mid}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ictl}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=M3 model=nmos_lvt nfin=16}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vpl}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=mirror_top}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {16 fins: small drop, so the mirror stays in saturation at the top code} 430 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=M4 model=nmos_slvt nfin=22}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=mirror_top}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ictl}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=mirror_mid}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {22/64 of ictl goes to the load diode} 630 40 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=M5 model=nmos_slvt nfin=22}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=mirror_mid}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ictl}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=MD0 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=diode_p0}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vpl}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {same stack as the loads, so each stage gets 0.34 ictl} 1030 40 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=MD1 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=diode_p1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vpl}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=diode_p0}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1400 0 0 0 {name=MD2 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1420 30 0 1 {name=l29 lab=diode_p2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vpl}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=diode_p1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=MD3 model=pmos_lvt nfin=24}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vpl}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vpl}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=diode_p2}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=M8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 230 0 1 {name=l37 lab=vpl}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=en}
C {lab_pin.sym} 220 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vdd}
T {holds vpl at vdd when en = 0} 230 240 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=M9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=enb}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
T {1 fin: static} 430 240 0 0 0.15 0.15 {}
C {pfet.sym} 600 200 0 0 {name=M10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=enb}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 620 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=M11 model=pmos_lvt nfin=24}
C {lab_pin.sym} 820 230 0 1 {name=l49 lab=load1_0}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=vpl}
C {lab_pin.sym} 820 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vdd}
T {4 in series for flicker noise, 1:1 with the load diode} 830 240 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=M12 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=load1_1}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vpl}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=load1_0}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=M13 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=load1_2}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=vpl}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=load1_1}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=M14 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1420 230 0 1 {name=l61 lab=stage1}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=vpl}
C {lab_pin.sym} 1420 170 0 1 {name=l63 lab=load1_2}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=M15 model=nmos_rvt nfin=96}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=stage3}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {96 fins: its gate sets most of the node load, rvt widens the swing for duty} 30 440 0 0 0.15 0.15 {}
C {pfet.sym} 200 400 0 0 {name=M16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 430 0 1 {name=l69 lab=stage1}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=en}
C {lab_pin.sym} 220 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vdd}
T {stop clamp or its dummy, so every node sees the same load} 230 440 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=M17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=stage1}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 420 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {nfet.sym} 600 400 0 0 {name=M18 model=nmos_slvt nfin=3}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=out1}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=stage1}
C {lab_pin.sym} 620 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vss}
T {slvt 3 / lvt 2: low threshold brings the slow-rising node closer to 50 % duty} 630 440 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=M19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 820 430 0 1 {name=l81 lab=out1}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=stage1}
C {lab_pin.sym} 820 370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1000 400 0 0 {name=M20 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1020 430 0 1 {name=l85 lab=load2_0}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=vpl}
C {lab_pin.sym} 1020 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
T {4 in series for flicker noise, 1:1 with the load diode} 1030 440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=M21 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1220 430 0 1 {name=l89 lab=load2_1}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=vpl}
C {lab_pin.sym} 1220 370 0 1 {name=l91 lab=load2_0}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vdd}
C {pfet.sym} 1400 400 0 0 {name=M22 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1420 430 0 1 {name=l93 lab=load2_2}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=vpl}
C {lab_pin.sym} 1420 370 0 1 {name=l95 lab=load2_1}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=M23 model=pmos_lvt nfin=24}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=stage2}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=vpl}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=load2_2}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {nfet.sym} 200 600 0 0 {name=M24 model=nmos_rvt nfin=96}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=stage2}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=stage1}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
T {96 fins: its gate sets most of the node load, rvt widens the swing for duty} 230 640 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=M25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 630 0 1 {name=l105 lab=stage2}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 420 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vdd}
T {stop clamp or its dummy, so every node sees the same load} 430 640 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=M26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=stage2}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vss}
C {nfet.sym} 800 600 0 0 {name=M27 model=nmos_slvt nfin=3}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=out2}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=stage2}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vss}
T {slvt 3 / lvt 2: low threshold brings the slow-rising node closer to 50 % duty} 830 640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 600 0 0 {name=M28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 630 0 1 {name=l117 lab=out2}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=stage2}
C {lab_pin.sym} 1020 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=M29 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1220 630 0 1 {name=l121 lab=load3_0}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=vpl}
C {lab_pin.sym} 1220 570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vdd}
T {4 in series for flicker noise, 1:1 with the load diode} 1230 640 0 0 0.15 0.15 {}
C {pfet.sym} 1400 600 0 0 {name=M30 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1420 630 0 1 {name=l125 lab=load3_1}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=vpl}
C {lab_pin.sym} 1420 570 0 1 {name=l127 lab=load3_0}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=M31 model=pmos_lvt nfin=24}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=load3_2}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=vpl}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=load3_1}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {pfet.sym} 200 800 0 0 {name=M32 model=pmos_lvt nfin=24}
C {lab_pin.sym} 220 830 0 1 {name=l133 lab=stage3}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=vpl}
C {lab_pin.sym} 220 770 0 1 {name=l135 lab=load3_2}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=M33 model=nmos_rvt nfin=96}
C {lab_pin.sym} 420 770 0 1 {name=l137 lab=stage3}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=stage2}
C {lab_pin.sym} 420 830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vss}
T {96 fins: its gate sets most of the node load, rvt widens the swing for duty} 430 840 0 0 0.15 0.15 {}
C {pfet.sym} 600 800 0 0 {name=M34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 830 0 1 {name=l141 lab=stage3}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 620 770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=vdd}
T {stop clamp or its dummy, so every node sees the same load} 630 840 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=M35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l145 lab=stage3}
C {lab_pin.sym} 780 800 0 0 {name=l146 lab=enb}
C {lab_pin.sym} 820 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=vss}
C {nfet.sym} 1000 800 0 0 {name=M36 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1020 770 0 1 {name=l149 lab=out3}
C {lab_pin.sym} 980 800 0 0 {name=l150 lab=stage3}
C {lab_pin.sym} 1020 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=vss}
T {slvt 3 / lvt 2: low threshold brings the slow-rising node closer to 50 % duty} 1030 840 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=M37 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 830 0 1 {name=l153 lab=out3}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=stage3}
C {lab_pin.sym} 1220 770 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=vdd}
C {cap.sym} 1400 800 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 1400 770 0 0 {name=l157 lab=diode_mid}
C {lab_pin.sym} 1400 830 0 0 {name=l158 lab=vss}
C {cap.sym} 0 1000 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 0 970 0 0 {name=l159 lab=vpl}
C {lab_pin.sym} 0 1030 0 0 {name=l160 lab=vss}
C {cap.sym} 200 1000 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 200 970 0 0 {name=l161 lab=mirror_top}
C {lab_pin.sym} 200 1030 0 0 {name=l162 lab=vss}
C {cap.sym} 400 1000 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 400 970 0 0 {name=l163 lab=mirror_mid}
C {lab_pin.sym} 400 1030 0 0 {name=l164 lab=vss}
C {cap.sym} 600 1000 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 600 970 0 0 {name=l165 lab=diode_p0}
C {lab_pin.sym} 600 1030 0 0 {name=l166 lab=vss}
C {cap.sym} 800 1000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 800 970 0 0 {name=l167 lab=diode_p1}
C {lab_pin.sym} 800 1030 0 0 {name=l168 lab=vss}
C {cap.sym} 1000 1000 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1000 970 0 0 {name=l169 lab=diode_p2}
C {lab_pin.sym} 1000 1030 0 0 {name=l170 lab=vss}
C {cap.sym} 1200 1000 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 1200 970 0 0 {name=l171 lab=enb}
C {lab_pin.sym} 1200 1030 0 0 {name=l172 lab=vss}
C {cap.sym} 1400 1000 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1400 970 0 0 {name=l173 lab=load1_0}
C {lab_pin.sym} 1400 1030 0 0 {name=l174 lab=vss}
C {cap.sym} 0 1200 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 0 {name=l175 lab=load1_1}
C {lab_pin.sym} 0 1230 0 0 {name=l176 lab=vss}
C {cap.sym} 200 1200 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 200 1170 0 0 {name=l177 lab=load1_2}
C {lab_pin.sym} 200 1230 0 0 {name=l178 lab=vss}
C {cap.sym} 400 1200 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 400 1170 0 0 {name=l179 lab=stage1}
C {lab_pin.sym} 400 1230 0 0 {name=l180 lab=vss}
C {cap.sym} 600 1200 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 600 1170 0 0 {name=l181 lab=stage3}
C {lab_pin.sym} 600 1230 0 0 {name=l182 lab=vss}
C {cap.sym} 800 1200 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 800 1170 0 0 {name=l183 lab=load2_0}
C {lab_pin.sym} 800 1230 0 0 {name=l184 lab=vss}
C {cap.sym} 1000 1200 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l185 lab=load2_1}
C {lab_pin.sym} 1000 1230 0 0 {name=l186 lab=vss}
C {cap.sym} 1200 1200 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 1200 1170 0 0 {name=l187 lab=load2_2}
C {lab_pin.sym} 1200 1230 0 0 {name=l188 lab=vss}
C {cap.sym} 1400 1200 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 1400 1170 0 0 {name=l189 lab=stage2}
C {lab_pin.sym} 1400 1230 0 0 {name=l190 lab=vss}
C {cap.sym} 0 1400 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=l191 lab=load3_0}
C {lab_pin.sym} 0 1430 0 0 {name=l192 lab=vss}
C {cap.sym} 200 1400 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 200 1370 0 0 {name=l193 lab=load3_1}
C {lab_pin.sym} 200 1430 0 0 {name=l194 lab=vss}
C {cap.sym} 400 1400 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 400 1370 0 0 {name=l195 lab=load3_2}
C {lab_pin.sym} 400 1430 0 0 {name=l196 lab=vss}
