v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vfilt}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=vrep}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=search}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=itail}
C {opin.sym} -600 -160 0 0 {name=p5 lab=ifine}
C {opin.sym} -600 -100 0 0 {name=p6 lab=wa}
C {opin.sym} -600 -40 0 0 {name=p7 lab=wb}
C {iopin.sym} -600 20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p9 lab=vss}
T {1 fin each: static level, drives two pass gates} -200 -460 0 0 0.2 0.2 {}
C {pfet.sym} -200 -400 0 0 {name=M1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -180 -370 0 1 {name=l1 lab=search_n}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=search}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -400 0 0 {name=M2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=search_n}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=search}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
T {NMOS pass only: both inputs stay below 0.25 V} -200 -260 0 0 0.2 0.2 {}
C {nfet.sym} -200 -200 0 0 {name=M3 model=nmos_lvt nfin=2}
C {lab_pin.sym} -180 -230 0 1 {name=l9 lab=vfilt}
C {lab_pin.sym} -220 -200 0 0 {name=l10 lab=search_n}
C {lab_pin.sym} -180 -170 0 1 {name=l11 lab=sel}
C {lab_pin.sym} -180 -200 0 1 {name=l12 lab=vss}
C {nfet.sym} 0 -200 0 0 {name=M4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=vrep}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=search}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=sel}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
T {16k with 48f: the second loop pole, 119 MHz at ss, where both passives are 15 % high, and 231 MHz at ff, -40 C (bench loop). 48f rather than 50f makes up for the gate load of the larger followers} -200 -60 0 0 0.2 0.2 {}
C {res.sym} -200 0 0 0 {name=R1 value=\{16k*rscale\}}
C {lab_pin.sym} -200 -30 0 1 {name=l17 lab=sel}
C {lab_pin.sym} -200 30 0 1 {name=l18 lab=gin}
C {cap.sym} 0 0 0 0 {name=C1 value=\{48f*cscale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l19 lab=gin}
C {lab_pin.sym} 0 30 0 1 {name=l20 lab=vss}
T {Local bias, about 2 uA. It only sets follower currents, which cancel out of the gain} -200 140 0 0 0.2 0.2 {}
C {pfet.sym} -200 200 0 0 {name=M5a model=pmos_lvt nfin=2}
C {lab_pin.sym} -180 230 0 1 {name=l21 lab=pb}
C {lab_pin.sym} -220 200 0 0 {name=l22 lab=pb}
C {lab_pin.sym} -180 170 0 1 {name=l23 lab=m5_0}
C {lab_pin.sym} -180 200 0 1 {name=l24 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=M5b model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=m5_0}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {res.sym} 200 200 0 0 {name=R2 value=\{200k*rscale\}}
C {lab_pin.sym} 200 170 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 200 230 0 1 {name=l30 lab=vss}
C {pfet.sym} 400 200 0 0 {name=M6a model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=m6_0}
C {lab_pin.sym} 420 200 0 1 {name=l34 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=M6b model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=m6_0}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l38 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=M7a model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l39 lab=nb}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=m7_0}
C {lab_pin.sym} 820 200 0 1 {name=l42 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=M7b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 170 0 1 {name=l43 lab=m7_0}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1020 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l46 lab=vss}
T {Reference current vrep/R3: flipped followers on vrep and on ground hold R3 at vrep. M8 has room for the largest vrep at ff. M13 is kept small against M9 on purpose: its loop gain falls when hot, as the stage 1 followers do, so the reference drops with them (by up to 30 % at ss, 125 C) and g holds. From here to the diodes every device has 32 times the fins of the first design and R3, R4 a 32nd of its resistance, so each current grows with its fins at the same density: gm/C and g hold, and the input offset falls by the square root of the area} -200 340 0 0 0.2 0.2 {}
C {pfet.sym} -200 400 0 0 {name=M8a model=pmos_lvt nfin=512}
C {lab_pin.sym} -180 430 0 1 {name=l47 lab=x}
C {lab_pin.sym} -220 400 0 0 {name=l48 lab=pb}
C {lab_pin.sym} -180 370 0 1 {name=l49 lab=m8_0}
C {lab_pin.sym} -180 400 0 1 {name=l50 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=M8b model=pmos_lvt nfin=512}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=m8_0}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l54 lab=vdd}
C {pfet.sym} 200 400 0 0 {name=M9 model=pmos_rvt nfin=128}
C {lab_pin.sym} 220 430 0 1 {name=l55 lab=dx}
C {lab_pin.sym} 180 400 0 0 {name=l56 lab=vrep}
C {lab_pin.sym} 220 370 0 1 {name=l57 lab=x}
C {lab_pin.sym} 220 400 0 1 {name=l58 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=M10 model=nmos_slvt nfin=128}
C {lab_pin.sym} 420 370 0 1 {name=l59 lab=x}
C {lab_pin.sym} 380 400 0 0 {name=l60 lab=dx}
C {lab_pin.sym} 420 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l62 lab=vss}
C {nfet.sym} 600 400 0 0 {name=M11a model=nmos_lvt nfin=32}
C {lab_pin.sym} 620 370 0 1 {name=l63 lab=dx}
C {lab_pin.sym} 580 400 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 620 430 0 1 {name=l65 lab=m11_0}
C {lab_pin.sym} 620 400 0 1 {name=l66 lab=vss}
C {nfet.sym} 800 400 0 0 {name=M11b model=nmos_lvt nfin=32}
C {lab_pin.sym} 820 370 0 1 {name=l67 lab=m11_0}
C {lab_pin.sym} 780 400 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 820 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l70 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=M12 model=pmos_rvt nfin=128}
C {lab_pin.sym} 1020 430 0 1 {name=l71 lab=dz}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=z}
C {lab_pin.sym} 1020 400 0 1 {name=l74 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=M13a model=nmos_slvt nfin=128}
C {lab_pin.sym} 1220 370 0 1 {name=l75 lab=z}
C {lab_pin.sym} 1180 400 0 0 {name=l76 lab=dz}
C {lab_pin.sym} 1220 430 0 1 {name=l77 lab=m13_0}
C {lab_pin.sym} 1220 400 0 1 {name=l78 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=M13b model=nmos_slvt nfin=128}
C {lab_pin.sym} 1420 370 0 1 {name=l79 lab=m13_0}
C {lab_pin.sym} 1380 400 0 0 {name=l80 lab=dz}
C {lab_pin.sym} 1420 430 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l82 lab=vss}
C {nfet.sym} 1600 400 0 0 {name=M14a model=nmos_lvt nfin=32}
C {lab_pin.sym} 1620 370 0 1 {name=l83 lab=dz}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 1620 430 0 1 {name=l85 lab=m14_0}
C {lab_pin.sym} 1620 400 0 1 {name=l86 lab=vss}
C {nfet.sym} 1800 400 0 0 {name=M14b model=nmos_lvt nfin=32}
C {lab_pin.sym} 1820 370 0 1 {name=l87 lab=m14_0}
C {lab_pin.sym} 1780 400 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 1820 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l90 lab=vss}
C {res.sym} 2000 400 0 0 {name=R3 value=\{312.5*rscale\}}
C {lab_pin.sym} 2000 370 0 1 {name=l91 lab=x}
C {lab_pin.sym} 2000 430 0 1 {name=l92 lab=z}
T {Copy of the ground follower current, with its bias added back, gives the reference current (about 0.25 mA at typical) in M17} -200 540 0 0 0.2 0.2 {}
C {nfet.sym} -200 600 0 0 {name=M15a model=nmos_slvt nfin=128}
C {lab_pin.sym} -180 570 0 1 {name=l93 lab=pd}
C {lab_pin.sym} -220 600 0 0 {name=l94 lab=dz}
C {lab_pin.sym} -180 630 0 1 {name=l95 lab=m15_0}
C {lab_pin.sym} -180 600 0 1 {name=l96 lab=vss}
C {nfet.sym} 0 600 0 0 {name=M15b model=nmos_slvt nfin=128}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=m15_0}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=dz}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {nfet.sym} 200 600 0 0 {name=M16a model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=pd}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=m16_0}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
C {nfet.sym} 400 600 0 0 {name=M16b model=nmos_lvt nfin=32}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=m16_0}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
C {pfet.sym} 600 600 0 0 {name=M17a model=pmos_lvt nfin=128}
C {lab_pin.sym} 620 630 0 1 {name=l109 lab=pd}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 620 570 0 1 {name=l111 lab=m17_0}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=M17b model=pmos_lvt nfin=128}
C {lab_pin.sym} 820 630 0 1 {name=l113 lab=m17_0}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 820 570 0 1 {name=l115 lab=m17_1}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vdd}
C {pfet.sym} 1000 600 0 0 {name=M17c model=pmos_lvt nfin=128}
C {lab_pin.sym} 1020 630 0 1 {name=l117 lab=m17_1}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=pd}
C {lab_pin.sym} 1020 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=M19a model=pmos_lvt nfin=64}
C {lab_pin.sym} 1220 630 0 1 {name=l121 lab=nd}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 1220 570 0 1 {name=l123 lab=m19_0}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vdd}
C {pfet.sym} 1400 600 0 0 {name=M19b model=pmos_lvt nfin=64}
C {lab_pin.sym} 1420 630 0 1 {name=l125 lab=m19_0}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 1420 570 0 1 {name=l127 lab=m19_1}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vdd}
C {pfet.sym} 1600 600 0 0 {name=M19c model=pmos_lvt nfin=64}
C {lab_pin.sym} 1620 630 0 1 {name=l129 lab=m19_1}
C {lab_pin.sym} 1580 600 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 1620 570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l132 lab=vdd}
C {nfet.sym} 1800 600 0 0 {name=M18a model=nmos_slvt nfin=256}
C {lab_pin.sym} 1820 570 0 1 {name=l133 lab=nd}
C {lab_pin.sym} 1780 600 0 0 {name=l134 lab=nd}
C {lab_pin.sym} 1820 630 0 1 {name=l135 lab=m18_0}
C {lab_pin.sym} 1820 600 0 1 {name=l136 lab=vss}
C {nfet.sym} 2000 600 0 0 {name=M18b model=nmos_slvt nfin=256}
C {lab_pin.sym} 2020 570 0 1 {name=l137 lab=m18_0}
C {lab_pin.sym} 1980 600 0 0 {name=l138 lab=nd}
C {lab_pin.sym} 2020 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l140 lab=vss}
T {Stage 1: half of the reference current into each follower source. Three in series keep the copies within 3 % over temperature} -200 740 0 0 0.2 0.2 {}
C {pfet.sym} -200 800 0 0 {name=M20a model=pmos_lvt nfin=64}
C {lab_pin.sym} -180 830 0 1 {name=l141 lab=s1}
C {lab_pin.sym} -220 800 0 0 {name=l142 lab=pd}
C {lab_pin.sym} -180 770 0 1 {name=l143 lab=m20_0}
C {lab_pin.sym} -180 800 0 1 {name=l144 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=M20b model=pmos_lvt nfin=64}
C {lab_pin.sym} 20 830 0 1 {name=l145 lab=m20_0}
C {lab_pin.sym} -20 800 0 0 {name=l146 lab=pd}
C {lab_pin.sym} 20 770 0 1 {name=l147 lab=m20_1}
C {lab_pin.sym} 20 800 0 1 {name=l148 lab=vdd}
C {pfet.sym} 200 800 0 0 {name=M20c model=pmos_lvt nfin=64}
C {lab_pin.sym} 220 830 0 1 {name=l149 lab=m20_1}
C {lab_pin.sym} 180 800 0 0 {name=l150 lab=pd}
C {lab_pin.sym} 220 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l152 lab=vdd}
C {pfet.sym} 400 800 0 0 {name=M21a model=pmos_lvt nfin=64}
C {lab_pin.sym} 420 830 0 1 {name=l153 lab=s2}
C {lab_pin.sym} 380 800 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 420 770 0 1 {name=l155 lab=m21_0}
C {lab_pin.sym} 420 800 0 1 {name=l156 lab=vdd}
C {pfet.sym} 600 800 0 0 {name=M21b model=pmos_lvt nfin=64}
C {lab_pin.sym} 620 830 0 1 {name=l157 lab=m21_0}
C {lab_pin.sym} 580 800 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 620 770 0 1 {name=l159 lab=m21_1}
C {lab_pin.sym} 620 800 0 1 {name=l160 lab=vdd}
C {pfet.sym} 800 800 0 0 {name=M21c model=pmos_lvt nfin=64}
C {lab_pin.sym} 820 830 0 1 {name=l161 lab=m21_1}
C {lab_pin.sym} 780 800 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 820 770 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l164 lab=vdd}
T {R4 = 2 R3 sets g near 1: the steered current is vdiff/R4 against a common current of vrep/(2 R3)} -200 940 0 0 0.2 0.2 {}
C {res.sym} -200 1000 0 0 {name=R4 value=\{650*rscale\}}
C {lab_pin.sym} -200 970 0 1 {name=l165 lab=s1}
C {lab_pin.sym} -200 1030 0 1 {name=l166 lab=s2}
T {rvt, two in series, so the source sits 0.3 V above the input with room for the shunt below and the copy above. Twice this width for the current ran out of drain voltage 20 mV below vrep at ss, 125 C and g fell to 0.75 at x = 0.63} -200 1140 0 0 0.2 0.2 {}
C {pfet.sym} -200 1200 0 0 {name=M22a model=pmos_rvt nfin=128}
C {lab_pin.sym} -180 1230 0 1 {name=l167 lab=e1}
C {lab_pin.sym} -220 1200 0 0 {name=l168 lab=gin}
C {lab_pin.sym} -180 1170 0 1 {name=l169 lab=m22_0}
C {lab_pin.sym} -180 1200 0 1 {name=l170 lab=vdd}
C {pfet.sym} 0 1200 0 0 {name=M22b model=pmos_rvt nfin=128}
C {lab_pin.sym} 20 1230 0 1 {name=l171 lab=m22_0}
C {lab_pin.sym} -20 1200 0 0 {name=l172 lab=gin}
C {lab_pin.sym} 20 1170 0 1 {name=l173 lab=s1}
C {lab_pin.sym} 20 1200 0 1 {name=l174 lab=vdd}
C {pfet.sym} 200 1200 0 0 {name=M23a model=pmos_rvt nfin=128}
C {lab_pin.sym} 220 1230 0 1 {name=l175 lab=e2}
C {lab_pin.sym} 180 1200 0 0 {name=l176 lab=vrep}
C {lab_pin.sym} 220 1170 0 1 {name=l177 lab=m23_0}
C {lab_pin.sym} 220 1200 0 1 {name=l178 lab=vdd}
C {pfet.sym} 400 1200 0 0 {name=M23b model=pmos_rvt nfin=128}
C {lab_pin.sym} 420 1230 0 1 {name=l179 lab=m23_0}
C {lab_pin.sym} 380 1200 0 0 {name=l180 lab=vrep}
C {lab_pin.sym} 420 1170 0 1 {name=l181 lab=s2}
C {lab_pin.sym} 420 1200 0 1 {name=l182 lab=vdd}
T {Follower bias, a quarter of the source current (M18 has four times the fins of M24), so x spans 0.125 to 0.875 and the shunts keep half of the source current at the window edges} -200 1340 0 0 0.2 0.2 {}
C {nfet.sym} -200 1400 0 0 {name=M24a model=nmos_slvt nfin=64}
C {lab_pin.sym} -180 1370 0 1 {name=l183 lab=e1}
C {lab_pin.sym} -220 1400 0 0 {name=l184 lab=nd}
C {lab_pin.sym} -180 1430 0 1 {name=l185 lab=m24_0}
C {lab_pin.sym} -180 1400 0 1 {name=l186 lab=vss}
C {nfet.sym} 0 1400 0 0 {name=M24b model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 1370 0 1 {name=l187 lab=m24_0}
C {lab_pin.sym} -20 1400 0 0 {name=l188 lab=nd}
C {lab_pin.sym} 20 1430 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l190 lab=vss}
C {nfet.sym} 200 1400 0 0 {name=M25a model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 1370 0 1 {name=l191 lab=e2}
C {lab_pin.sym} 180 1400 0 0 {name=l192 lab=nd}
C {lab_pin.sym} 220 1430 0 1 {name=l193 lab=m25_0}
C {lab_pin.sym} 220 1400 0 1 {name=l194 lab=vss}
C {nfet.sym} 400 1400 0 0 {name=M25b model=nmos_slvt nfin=64}
C {lab_pin.sym} 420 1370 0 1 {name=l195 lab=m25_0}
C {lab_pin.sym} 380 1400 0 0 {name=l196 lab=nd}
C {lab_pin.sym} 420 1430 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l198 lab=vss}
T {Shunts take the rest of the source current, and their copies pull on the translinear diodes. 256 fins keep the shunt gate, the follower drain, low} -200 1540 0 0 0.2 0.2 {}
C {nfet.sym} -200 1600 0 0 {name=M26a model=nmos_slvt nfin=256}
C {lab_pin.sym} -180 1570 0 1 {name=l199 lab=s1}
C {lab_pin.sym} -220 1600 0 0 {name=l200 lab=e1}
C {lab_pin.sym} -180 1630 0 1 {name=l201 lab=m26_0}
C {lab_pin.sym} -180 1600 0 1 {name=l202 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=M26b model=nmos_slvt nfin=256}
C {lab_pin.sym} 20 1570 0 1 {name=l203 lab=m26_0}
C {lab_pin.sym} -20 1600 0 0 {name=l204 lab=e1}
C {lab_pin.sym} 20 1630 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l206 lab=vss}
C {nfet.sym} 200 1600 0 0 {name=M27a model=nmos_slvt nfin=256}
C {lab_pin.sym} 220 1570 0 1 {name=l207 lab=s2}
C {lab_pin.sym} 180 1600 0 0 {name=l208 lab=e2}
C {lab_pin.sym} 220 1630 0 1 {name=l209 lab=m27_0}
C {lab_pin.sym} 220 1600 0 1 {name=l210 lab=vss}
C {nfet.sym} 400 1600 0 0 {name=M27b model=nmos_slvt nfin=256}
C {lab_pin.sym} 420 1570 0 1 {name=l211 lab=m27_0}
C {lab_pin.sym} 380 1600 0 0 {name=l212 lab=e2}
C {lab_pin.sym} 420 1630 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l214 lab=vss}
C {nfet.sym} 600 1600 0 0 {name=M28a model=nmos_slvt nfin=256}
C {lab_pin.sym} 620 1570 0 1 {name=l215 lab=va}
C {lab_pin.sym} 580 1600 0 0 {name=l216 lab=e1}
C {lab_pin.sym} 620 1630 0 1 {name=l217 lab=m28_0}
C {lab_pin.sym} 620 1600 0 1 {name=l218 lab=vss}
C {nfet.sym} 800 1600 0 0 {name=M28b model=nmos_slvt nfin=256}
C {lab_pin.sym} 820 1570 0 1 {name=l219 lab=m28_0}
C {lab_pin.sym} 780 1600 0 0 {name=l220 lab=e1}
C {lab_pin.sym} 820 1630 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l222 lab=vss}
C {nfet.sym} 1000 1600 0 0 {name=M29a model=nmos_slvt nfin=256}
C {lab_pin.sym} 1020 1570 0 1 {name=l223 lab=vb}
C {lab_pin.sym} 980 1600 0 0 {name=l224 lab=e2}
C {lab_pin.sym} 1020 1630 0 1 {name=l225 lab=m29_0}
C {lab_pin.sym} 1020 1600 0 1 {name=l226 lab=vss}
C {nfet.sym} 1200 1600 0 0 {name=M29b model=nmos_slvt nfin=256}
C {lab_pin.sym} 1220 1570 0 1 {name=l227 lab=m29_0}
C {lab_pin.sym} 1180 1600 0 0 {name=l228 lab=e2}
C {lab_pin.sym} 1220 1630 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l230 lab=vss}
T {Follower bias added back, so each diode carries its source current less the R4 current} -200 1740 0 0 0.2 0.2 {}
C {nfet.sym} -200 1800 0 0 {name=M30a model=nmos_slvt nfin=64}
C {lab_pin.sym} -180 1770 0 1 {name=l231 lab=va}
C {lab_pin.sym} -220 1800 0 0 {name=l232 lab=nd}
C {lab_pin.sym} -180 1830 0 1 {name=l233 lab=m30_0}
C {lab_pin.sym} -180 1800 0 1 {name=l234 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=M30b model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 1770 0 1 {name=l235 lab=m30_0}
C {lab_pin.sym} -20 1800 0 0 {name=l236 lab=nd}
C {lab_pin.sym} 20 1830 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l238 lab=vss}
C {nfet.sym} 200 1800 0 0 {name=M31a model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 1770 0 1 {name=l239 lab=vb}
C {lab_pin.sym} 180 1800 0 0 {name=l240 lab=nd}
C {lab_pin.sym} 220 1830 0 1 {name=l241 lab=m31_0}
C {lab_pin.sym} 220 1800 0 1 {name=l242 lab=vss}
C {nfet.sym} 400 1800 0 0 {name=M31b model=nmos_slvt nfin=64}
C {lab_pin.sym} 420 1770 0 1 {name=l243 lab=m31_0}
C {lab_pin.sym} 380 1800 0 0 {name=l244 lab=nd}
C {lab_pin.sym} 420 1830 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l246 lab=vss}
T {Diodes in weak inversion. Their current ratio reappears in the tail pair. M32 has 272 fins rather than 256, which lifts va and the tail node by about 2 mV, so the stacked window copies leave the tail node no lower than the single ones did} -200 1940 0 0 0.2 0.2 {}
C {pfet.sym} -200 2000 0 0 {name=M32 model=pmos_lvt nfin=272}
C {lab_pin.sym} -180 2030 0 1 {name=l247 lab=sd}
C {lab_pin.sym} -220 2000 0 0 {name=l248 lab=sd}
C {lab_pin.sym} -180 1970 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} -180 2000 0 1 {name=l250 lab=vdd}
C {pfet.sym} 0 2000 0 0 {name=M33 model=pmos_slvt nfin=512}
C {lab_pin.sym} 20 2030 0 1 {name=l251 lab=va}
C {lab_pin.sym} -20 2000 0 0 {name=l252 lab=va}
C {lab_pin.sym} 20 1970 0 1 {name=l253 lab=sd}
C {lab_pin.sym} 20 2000 0 1 {name=l254 lab=vdd}
C {pfet.sym} 200 2000 0 0 {name=M34 model=pmos_slvt nfin=512}
C {lab_pin.sym} 220 2030 0 1 {name=l255 lab=vb}
C {lab_pin.sym} 180 2000 0 0 {name=l256 lab=vb}
C {lab_pin.sym} 220 1970 0 1 {name=l257 lab=sd}
C {lab_pin.sym} 220 2000 0 1 {name=l258 lab=vdd}
T {Tail pair, 200 fins: weak inversion up to a 40 uA tail} -200 2140 0 0 0.2 0.2 {}
C {pfet.sym} -200 2200 0 0 {name=M35 model=pmos_slvt nfin=200}
C {lab_pin.sym} -180 2230 0 1 {name=l259 lab=fd}
C {lab_pin.sym} -220 2200 0 0 {name=l260 lab=va}
C {lab_pin.sym} -180 2170 0 1 {name=l261 lab=itail}
C {lab_pin.sym} -180 2200 0 1 {name=l262 lab=vdd}
C {pfet.sym} 0 2200 0 0 {name=M36 model=pmos_slvt nfin=200}
C {lab_pin.sym} 20 2230 0 1 {name=l263 lab=dd}
C {lab_pin.sym} -20 2200 0 0 {name=l264 lab=vb}
C {lab_pin.sym} 20 2170 0 1 {name=l265 lab=itail}
C {lab_pin.sym} 20 2200 0 1 {name=l266 lab=vdd}
T {Three of 128 fins in series: about the current of one 40-fin device, one sixth of the tail for the window comparators, with nine times the area for matching. 128 rather than 120 because the stack carries a few percent less than a single device when hot} -200 2340 0 0 0.2 0.2 {}
C {pfet.sym} -200 2400 0 0 {name=M37a model=pmos_slvt nfin=128}
C {lab_pin.sym} -180 2430 0 1 {name=tm37aa lab=wa}
C {lab_pin.sym} -220 2400 0 0 {name=tm37ab lab=va}
C {lab_pin.sym} -180 2370 0 1 {name=tm37ac lab=m37_0}
C {lab_pin.sym} -180 2400 0 1 {name=tm37ad lab=vdd}
C {pfet.sym} 0 2400 0 0 {name=M37b model=pmos_slvt nfin=128}
C {lab_pin.sym} 20 2430 0 1 {name=tm37ba lab=m37_0}
C {lab_pin.sym} -20 2400 0 0 {name=tm37bb lab=va}
C {lab_pin.sym} 20 2370 0 1 {name=tm37bc lab=m37_1}
C {lab_pin.sym} 20 2400 0 1 {name=tm37bd lab=vdd}
C {pfet.sym} 200 2400 0 0 {name=M37c model=pmos_slvt nfin=128}
C {lab_pin.sym} 220 2430 0 1 {name=tm37ca lab=m37_1}
C {lab_pin.sym} 180 2400 0 0 {name=tm37cb lab=va}
C {lab_pin.sym} 220 2370 0 1 {name=tm37cc lab=itail}
C {lab_pin.sym} 220 2400 0 1 {name=tm37cd lab=vdd}
C {pfet.sym} 400 2400 0 0 {name=M38a model=pmos_slvt nfin=128}
C {lab_pin.sym} 420 2430 0 1 {name=tm38aa lab=wb}
C {lab_pin.sym} 380 2400 0 0 {name=tm38ab lab=vb}
C {lab_pin.sym} 420 2370 0 1 {name=tm38ac lab=m38_0}
C {lab_pin.sym} 420 2400 0 1 {name=tm38ad lab=vdd}
C {pfet.sym} 600 2400 0 0 {name=M38b model=pmos_slvt nfin=128}
C {lab_pin.sym} 620 2430 0 1 {name=tm38ba lab=m38_0}
C {lab_pin.sym} 580 2400 0 0 {name=tm38bb lab=vb}
C {lab_pin.sym} 620 2370 0 1 {name=tm38bc lab=m38_1}
C {lab_pin.sym} 620 2400 0 1 {name=tm38bd lab=vdd}
C {pfet.sym} 800 2400 0 0 {name=M38c model=pmos_slvt nfin=128}
C {lab_pin.sym} 820 2430 0 1 {name=tm38ca lab=m38_1}
C {lab_pin.sym} 780 2400 0 0 {name=tm38cb lab=vb}
C {lab_pin.sym} 820 2370 0 1 {name=tm38cc lab=itail}
C {lab_pin.sym} 820 2400 0 1 {name=tm38cd lab=vdd}
T {Matched low diodes hold both drains at 0.15 to 0.3 V with a 40 uA tail} -200 2540 0 0 0.2 0.2 {}
T {ifine side mirrored out to ictl. Three rvt of 16 fins in series under an lvt of 32 fins at the drain, a self-cascode like the low diodes, because the copy drain sits at ictl (0.2 to 0.35 V) while the diode drain moves from 0.2 to 0.5 V. Four rvt alike ran 5 % high at 125 C with a 5 uA tail} -200 2740 0 0 0.2 0.2 {}
C {pfet.sym} 400 2800 0 0 {name=M42a model=pmos_lvt nfin=32}
C {lab_pin.sym} 420 2830 0 1 {name=l311 lab=pf}
C {lab_pin.sym} 380 2800 0 0 {name=l312 lab=pf}
C {lab_pin.sym} 420 2770 0 1 {name=l313 lab=m42_0}
C {lab_pin.sym} 420 2800 0 1 {name=l314 lab=vdd}
C {pfet.sym} 600 2800 0 0 {name=M42b model=pmos_rvt nfin=16}
C {lab_pin.sym} 620 2830 0 1 {name=l315 lab=m42_0}
C {lab_pin.sym} 580 2800 0 0 {name=l316 lab=pf}
C {lab_pin.sym} 620 2770 0 1 {name=l317 lab=m42_1}
C {lab_pin.sym} 620 2800 0 1 {name=l318 lab=vdd}
C {pfet.sym} 800 2800 0 0 {name=M42c model=pmos_rvt nfin=16}
C {lab_pin.sym} 820 2830 0 1 {name=l319 lab=m42_1}
C {lab_pin.sym} 780 2800 0 0 {name=l320 lab=pf}
C {lab_pin.sym} 820 2770 0 1 {name=l321 lab=m42_2}
C {lab_pin.sym} 820 2800 0 1 {name=l322 lab=vdd}
C {pfet.sym} 1000 2800 0 0 {name=M42d model=pmos_rvt nfin=16}
C {lab_pin.sym} 1020 2830 0 1 {name=l323 lab=m42_2}
C {lab_pin.sym} 980 2800 0 0 {name=l324 lab=pf}
C {lab_pin.sym} 1020 2770 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 1020 2800 0 1 {name=l326 lab=vdd}
C {pfet.sym} 1200 2800 0 0 {name=M43a model=pmos_lvt nfin=32}
C {lab_pin.sym} 1220 2830 0 1 {name=l327 lab=ifine}
C {lab_pin.sym} 1180 2800 0 0 {name=l328 lab=pf}
C {lab_pin.sym} 1220 2770 0 1 {name=l329 lab=m43_0}
C {lab_pin.sym} 1220 2800 0 1 {name=l330 lab=vdd}
C {pfet.sym} 1400 2800 0 0 {name=M43b model=pmos_rvt nfin=16}
C {lab_pin.sym} 1420 2830 0 1 {name=l331 lab=m43_0}
C {lab_pin.sym} 1380 2800 0 0 {name=l332 lab=pf}
C {lab_pin.sym} 1420 2770 0 1 {name=l333 lab=m43_1}
C {lab_pin.sym} 1420 2800 0 1 {name=l334 lab=vdd}
C {pfet.sym} 1600 2800 0 0 {name=M43c model=pmos_rvt nfin=16}
C {lab_pin.sym} 1620 2830 0 1 {name=l335 lab=m43_1}
C {lab_pin.sym} 1580 2800 0 0 {name=l336 lab=pf}
C {lab_pin.sym} 1620 2770 0 1 {name=l337 lab=m43_2}
C {lab_pin.sym} 1620 2800 0 1 {name=l338 lab=vdd}
C {pfet.sym} 1800 2800 0 0 {name=M43d model=pmos_rvt nfin=16}
C {lab_pin.sym} 1820 2830 0 1 {name=l339 lab=m43_2}
C {lab_pin.sym} 1780 2800 0 0 {name=l340 lab=pf}
C {lab_pin.sym} 1820 2770 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1820 2800 0 1 {name=l342 lab=vdd}
C {cap.sym} -200 3000 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} -200 2970 0 1 {name=l343 lab=dd}
C {lab_pin.sym} -200 3030 0 1 {name=l344 lab=vss}
C {cap.sym} -100 3000 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} -100 2970 0 1 {name=l345 lab=dx}
C {lab_pin.sym} -100 3030 0 1 {name=l346 lab=vss}
C {cap.sym} 0 3000 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 0 2970 0 1 {name=l347 lab=dz}
C {lab_pin.sym} 0 3030 0 1 {name=l348 lab=vss}
C {cap.sym} 100 3000 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 100 2970 0 1 {name=l349 lab=e1}
C {lab_pin.sym} 100 3030 0 1 {name=l350 lab=vss}
C {cap.sym} 200 3000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 200 2970 0 1 {name=l351 lab=e2}
C {lab_pin.sym} 200 3030 0 1 {name=l352 lab=vss}
C {cap.sym} 300 3000 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 300 2970 0 1 {name=l353 lab=fd}
C {lab_pin.sym} 300 3030 0 1 {name=l354 lab=vss}
C {cap.sym} 400 3000 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 400 2970 0 1 {name=l355 lab=gin}
C {lab_pin.sym} 400 3030 0 1 {name=l356 lab=vss}
C {cap.sym} 500 3000 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 500 2970 0 1 {name=l357 lab=m11_0}
C {lab_pin.sym} 500 3030 0 1 {name=l358 lab=vss}
C {cap.sym} 600 3000 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 600 2970 0 1 {name=l359 lab=m13_0}
C {lab_pin.sym} 600 3030 0 1 {name=l360 lab=vss}
C {cap.sym} 700 3000 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 700 2970 0 1 {name=l361 lab=m14_0}
C {lab_pin.sym} 700 3030 0 1 {name=l362 lab=vss}
C {cap.sym} 800 3000 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 800 2970 0 1 {name=l363 lab=m15_0}
C {lab_pin.sym} 800 3030 0 1 {name=l364 lab=vss}
C {cap.sym} 900 3000 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 900 2970 0 1 {name=l365 lab=m16_0}
C {lab_pin.sym} 900 3030 0 1 {name=l366 lab=vss}
C {cap.sym} 1000 3000 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 1000 2970 0 1 {name=l367 lab=m17_0}
C {lab_pin.sym} 1000 3030 0 1 {name=l368 lab=vss}
C {cap.sym} 1100 3000 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1100 2970 0 1 {name=l369 lab=m17_1}
C {lab_pin.sym} 1100 3030 0 1 {name=l370 lab=vss}
C {cap.sym} 1200 3000 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 1200 2970 0 1 {name=l371 lab=m18_0}
C {lab_pin.sym} 1200 3030 0 1 {name=l372 lab=vss}
C {cap.sym} 1300 3000 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 1300 2970 0 1 {name=l373 lab=m19_0}
C {lab_pin.sym} 1300 3030 0 1 {name=l374 lab=vss}
C {cap.sym} 1400 3000 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 1400 2970 0 1 {name=l375 lab=m19_1}
C {lab_pin.sym} 1400 3030 0 1 {name=l376 lab=vss}
C {cap.sym} 1500 3000 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 1500 2970 0 1 {name=l377 lab=m20_0}
C {lab_pin.sym} 1500 3030 0 1 {name=l378 lab=vss}
C {cap.sym} 1600 3000 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 1600 2970 0 1 {name=l379 lab=m20_1}
C {lab_pin.sym} 1600 3030 0 1 {name=l380 lab=vss}
C {cap.sym} 1700 3000 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 1700 2970 0 1 {name=l381 lab=m21_0}
C {lab_pin.sym} 1700 3030 0 1 {name=l382 lab=vss}
C {cap.sym} 1800 3000 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 1800 2970 0 1 {name=l383 lab=m21_1}
C {lab_pin.sym} 1800 3030 0 1 {name=l384 lab=vss}
C {cap.sym} 1900 3000 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 1900 2970 0 1 {name=l385 lab=m22_0}
C {lab_pin.sym} 1900 3030 0 1 {name=l386 lab=vss}
C {cap.sym} 2000 3000 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 2000 2970 0 1 {name=l387 lab=m23_0}
C {lab_pin.sym} 2000 3030 0 1 {name=l388 lab=vss}
C {cap.sym} 2100 3000 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 2100 2970 0 1 {name=l389 lab=m24_0}
C {lab_pin.sym} 2100 3030 0 1 {name=l390 lab=vss}
C {cap.sym} 2200 3000 0 0 {name=C26 value=\{cwire\}}
C {lab_pin.sym} 2200 2970 0 1 {name=l391 lab=m25_0}
C {lab_pin.sym} 2200 3030 0 1 {name=l392 lab=vss}
C {cap.sym} 2300 3000 0 0 {name=C27 value=\{cwire\}}
C {lab_pin.sym} 2300 2970 0 1 {name=l393 lab=m26_0}
C {lab_pin.sym} 2300 3030 0 1 {name=l394 lab=vss}
C {cap.sym} 2400 3000 0 0 {name=C28 value=\{cwire\}}
C {lab_pin.sym} 2400 2970 0 1 {name=l395 lab=m27_0}
C {lab_pin.sym} 2400 3030 0 1 {name=l396 lab=vss}
C {cap.sym} -200 3150 0 0 {name=C29 value=\{cwire\}}
C {lab_pin.sym} -200 3120 0 1 {name=l397 lab=m28_0}
C {lab_pin.sym} -200 3180 0 1 {name=l398 lab=vss}
C {cap.sym} -100 3150 0 0 {name=C30 value=\{cwire\}}
C {lab_pin.sym} -100 3120 0 1 {name=l399 lab=m29_0}
C {lab_pin.sym} -100 3180 0 1 {name=l400 lab=vss}
C {cap.sym} 0 3150 0 0 {name=C31 value=\{cwire\}}
C {lab_pin.sym} 0 3120 0 1 {name=l401 lab=m30_0}
C {lab_pin.sym} 0 3180 0 1 {name=l402 lab=vss}
C {cap.sym} 100 3150 0 0 {name=C32 value=\{cwire\}}
C {lab_pin.sym} 100 3120 0 1 {name=l403 lab=m31_0}
C {lab_pin.sym} 100 3180 0 1 {name=l404 lab=vss}
C {cap.sym} 200 3150 0 0 {name=C33 value=\{cwire\}}
C {lab_pin.sym} 200 3120 0 1 {name=l405 lab=m39_0}
C {lab_pin.sym} 200 3180 0 1 {name=l406 lab=vss}
C {cap.sym} 300 3150 0 0 {name=C34 value=\{cwire\}}
C {lab_pin.sym} 300 3120 0 1 {name=l407 lab=m39_1}
C {lab_pin.sym} 300 3180 0 1 {name=l408 lab=vss}
C {cap.sym} 400 3150 0 0 {name=C35 value=\{cwire\}}
C {lab_pin.sym} 400 3120 0 1 {name=l409 lab=m40_0}
C {lab_pin.sym} 400 3180 0 1 {name=l410 lab=vss}
C {cap.sym} 500 3150 0 0 {name=C36 value=\{cwire\}}
C {lab_pin.sym} 500 3120 0 1 {name=l411 lab=m40_1}
C {lab_pin.sym} 500 3180 0 1 {name=l412 lab=vss}
C {cap.sym} 600 3150 0 0 {name=C37 value=\{cwire\}}
C {lab_pin.sym} 600 3120 0 1 {name=l413 lab=m41_0}
C {lab_pin.sym} 600 3180 0 1 {name=l414 lab=vss}
C {cap.sym} 700 3150 0 0 {name=C38 value=\{cwire\}}
C {lab_pin.sym} 700 3120 0 1 {name=l415 lab=m41_1}
C {lab_pin.sym} 700 3180 0 1 {name=l416 lab=vss}
C {cap.sym} 800 3150 0 0 {name=C39 value=\{cwire\}}
C {lab_pin.sym} 800 3120 0 1 {name=l417 lab=m42_0}
C {lab_pin.sym} 800 3180 0 1 {name=l418 lab=vss}
C {cap.sym} 900 3150 0 0 {name=C40 value=\{cwire\}}
C {lab_pin.sym} 900 3120 0 1 {name=l419 lab=m42_1}
C {lab_pin.sym} 900 3180 0 1 {name=l420 lab=vss}
C {cap.sym} 1000 3150 0 0 {name=C41 value=\{cwire\}}
C {lab_pin.sym} 1000 3120 0 1 {name=l421 lab=m42_2}
C {lab_pin.sym} 1000 3180 0 1 {name=l422 lab=vss}
C {cap.sym} 1100 3150 0 0 {name=C42 value=\{cwire\}}
C {lab_pin.sym} 1100 3120 0 1 {name=l423 lab=m43_0}
C {lab_pin.sym} 1100 3180 0 1 {name=l424 lab=vss}
C {cap.sym} 1200 3150 0 0 {name=C43 value=\{cwire\}}
C {lab_pin.sym} 1200 3120 0 1 {name=l425 lab=m43_1}
C {lab_pin.sym} 1200 3180 0 1 {name=l426 lab=vss}
C {cap.sym} 1300 3150 0 0 {name=C44 value=\{cwire\}}
C {lab_pin.sym} 1300 3120 0 1 {name=l427 lab=m43_2}
C {lab_pin.sym} 1300 3180 0 1 {name=l428 lab=vss}
C {cap.sym} 1400 3150 0 0 {name=C45 value=\{cwire\}}
C {lab_pin.sym} 1400 3120 0 1 {name=l429 lab=m5_0}
C {lab_pin.sym} 1400 3180 0 1 {name=l430 lab=vss}
C {cap.sym} 1500 3150 0 0 {name=C46 value=\{cwire\}}
C {lab_pin.sym} 1500 3120 0 1 {name=l431 lab=m6_0}
C {lab_pin.sym} 1500 3180 0 1 {name=l432 lab=vss}
C {cap.sym} 1600 3150 0 0 {name=C47 value=\{cwire\}}
C {lab_pin.sym} 1600 3120 0 1 {name=l433 lab=m7_0}
C {lab_pin.sym} 1600 3180 0 1 {name=l434 lab=vss}
C {cap.sym} 1700 3150 0 0 {name=C48 value=\{cwire\}}
C {lab_pin.sym} 1700 3120 0 1 {name=l435 lab=m8_0}
C {lab_pin.sym} 1700 3180 0 1 {name=l436 lab=vss}
C {cap.sym} 1800 3150 0 0 {name=C49 value=\{cwire\}}
C {lab_pin.sym} 1800 3120 0 1 {name=l437 lab=nb}
C {lab_pin.sym} 1800 3180 0 1 {name=l438 lab=vss}
C {cap.sym} 1900 3150 0 0 {name=C50 value=\{cwire\}}
C {lab_pin.sym} 1900 3120 0 1 {name=l439 lab=nd}
C {lab_pin.sym} 1900 3180 0 1 {name=l440 lab=vss}
C {cap.sym} 2000 3150 0 0 {name=C51 value=\{cwire\}}
C {lab_pin.sym} 2000 3120 0 1 {name=l441 lab=pb}
C {lab_pin.sym} 2000 3180 0 1 {name=l442 lab=vss}
C {cap.sym} 2100 3150 0 0 {name=C52 value=\{cwire\}}
C {lab_pin.sym} 2100 3120 0 1 {name=l443 lab=pd}
C {lab_pin.sym} 2100 3180 0 1 {name=l444 lab=vss}
C {cap.sym} 2200 3150 0 0 {name=C53 value=\{cwire\}}
C {lab_pin.sym} 2200 3120 0 1 {name=l445 lab=pf}
C {lab_pin.sym} 2200 3180 0 1 {name=l446 lab=vss}
C {cap.sym} 2300 3150 0 0 {name=C54 value=\{cwire\}}
C {lab_pin.sym} 2300 3120 0 1 {name=l447 lab=s1}
C {lab_pin.sym} 2300 3180 0 1 {name=l448 lab=vss}
C {cap.sym} 2400 3150 0 0 {name=C55 value=\{cwire\}}
C {lab_pin.sym} 2400 3120 0 1 {name=l449 lab=s2}
C {lab_pin.sym} 2400 3180 0 1 {name=l450 lab=vss}
C {cap.sym} -200 3300 0 0 {name=C56 value=\{cwire\}}
C {lab_pin.sym} -200 3270 0 1 {name=l451 lab=sd}
C {lab_pin.sym} -200 3330 0 1 {name=l452 lab=vss}
C {cap.sym} -100 3300 0 0 {name=C57 value=\{cwire\}}
C {lab_pin.sym} -100 3270 0 1 {name=l453 lab=search_n}
C {lab_pin.sym} -100 3330 0 1 {name=l454 lab=vss}
C {cap.sym} 0 3300 0 0 {name=C58 value=\{cwire\}}
C {lab_pin.sym} 0 3270 0 1 {name=l455 lab=sel}
C {lab_pin.sym} 0 3330 0 1 {name=l456 lab=vss}
C {cap.sym} 100 3300 0 0 {name=C59 value=\{cwire\}}
C {lab_pin.sym} 100 3270 0 1 {name=l457 lab=va}
C {lab_pin.sym} 100 3330 0 1 {name=l458 lab=vss}
C {cap.sym} 200 3300 0 0 {name=C60 value=\{cwire\}}
C {lab_pin.sym} 200 3270 0 1 {name=l459 lab=vb}
C {lab_pin.sym} 200 3330 0 1 {name=l460 lab=vss}
C {cap.sym} 300 3300 0 0 {name=C61 value=\{cwire\}}
C {lab_pin.sym} 300 3270 0 1 {name=l461 lab=x}
C {lab_pin.sym} 300 3330 0 1 {name=l462 lab=vss}
C {cap.sym} 400 3300 0 0 {name=C62 value=\{cwire\}}
C {lab_pin.sym} 400 3270 0 1 {name=l463 lab=z}
C {lab_pin.sym} 400 3330 0 1 {name=l464 lab=vss}
C {cap.sym} 500 3300 0 0 {name=C63 value=\{cwire\}}
C {lab_pin.sym} 500 3270 0 1 {name=l465 lab=m37_0}
C {lab_pin.sym} 500 3330 0 1 {name=l466 lab=vss}
C {cap.sym} 600 3300 0 0 {name=C64 value=\{cwire\}}
C {lab_pin.sym} 600 3270 0 1 {name=l467 lab=m37_1}
C {lab_pin.sym} 600 3330 0 1 {name=l468 lab=vss}
C {cap.sym} 700 3300 0 0 {name=C65 value=\{cwire\}}
C {lab_pin.sym} 700 3270 0 1 {name=l469 lab=m38_0}
C {lab_pin.sym} 700 3330 0 1 {name=l470 lab=vss}
C {cap.sym} 800 3300 0 0 {name=C66 value=\{cwire\}}
C {lab_pin.sym} 800 3270 0 1 {name=l471 lab=m38_1}
C {lab_pin.sym} 800 3330 0 1 {name=l472 lab=vss}
C {nfet.sym} -200 3500 0 0 {name=M39a model=nmos_slvt nfin=192}
C {lab_pin.sym} -180 3470 0 1 {name=tm390a lab=fd}
C {lab_pin.sym} -220 3500 0 0 {name=tm390b lab=fd}
C {lab_pin.sym} -180 3530 0 1 {name=tm390c lab=m39_0}
C {lab_pin.sym} -180 3500 0 1 {name=tm390d lab=vss}
C {nfet.sym} 0 3500 0 0 {name=M39b model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 3470 0 1 {name=tm391a lab=m39_0}
C {lab_pin.sym} -20 3500 0 0 {name=tm391b lab=fd}
C {lab_pin.sym} 20 3530 0 1 {name=tm391c lab=m39_1}
C {lab_pin.sym} 20 3500 0 1 {name=tm391d lab=vss}
C {nfet.sym} 200 3500 0 0 {name=M39c model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 3470 0 1 {name=tm392a lab=m39_1}
C {lab_pin.sym} 180 3500 0 0 {name=tm392b lab=fd}
C {lab_pin.sym} 220 3530 0 1 {name=tm392c lab=vss}
C {lab_pin.sym} 220 3500 0 1 {name=tm392d lab=vss}
C {nfet.sym} -200 3700 0 0 {name=M40a model=nmos_slvt nfin=192}
C {lab_pin.sym} -180 3670 0 1 {name=tm400a lab=dd}
C {lab_pin.sym} -220 3700 0 0 {name=tm400b lab=dd}
C {lab_pin.sym} -180 3730 0 1 {name=tm400c lab=m40_0}
C {lab_pin.sym} -180 3700 0 1 {name=tm400d lab=vss}
C {nfet.sym} 0 3700 0 0 {name=M40b model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 3670 0 1 {name=tm401a lab=m40_0}
C {lab_pin.sym} -20 3700 0 0 {name=tm401b lab=dd}
C {lab_pin.sym} 20 3730 0 1 {name=tm401c lab=m40_1}
C {lab_pin.sym} 20 3700 0 1 {name=tm401d lab=vss}
C {nfet.sym} 200 3700 0 0 {name=M40c model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 3670 0 1 {name=tm402a lab=m40_1}
C {lab_pin.sym} 180 3700 0 0 {name=tm402b lab=dd}
C {lab_pin.sym} 220 3730 0 1 {name=tm402c lab=vss}
C {lab_pin.sym} 220 3700 0 1 {name=tm402d lab=vss}
C {nfet.sym} -200 3900 0 0 {name=M41a model=nmos_slvt nfin=192}
C {lab_pin.sym} -180 3870 0 1 {name=tm410a lab=pf}
C {lab_pin.sym} -220 3900 0 0 {name=tm410b lab=fd}
C {lab_pin.sym} -180 3930 0 1 {name=tm410c lab=m41_0}
C {lab_pin.sym} -180 3900 0 1 {name=tm410d lab=vss}
C {nfet.sym} 0 3900 0 0 {name=M41b model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 3870 0 1 {name=tm411a lab=m41_0}
C {lab_pin.sym} -20 3900 0 0 {name=tm411b lab=fd}
C {lab_pin.sym} 20 3930 0 1 {name=tm411c lab=m41_1}
C {lab_pin.sym} 20 3900 0 1 {name=tm411d lab=vss}
C {nfet.sym} 200 3900 0 0 {name=M41c model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 3870 0 1 {name=tm412a lab=m41_1}
C {lab_pin.sym} 180 3900 0 0 {name=tm412b lab=fd}
C {lab_pin.sym} 220 3930 0 1 {name=tm412c lab=vss}
C {lab_pin.sym} 220 3900 0 1 {name=tm412d lab=vss}
T {Low diodes and their ifine copy are self-cascodes: two lvt of 32 fins under one slvt of 192, so the lower pair has the same drain voltage in diode and copy. Three slvt of 48 fins left the diode at 84 mV at 125 C with a 5 uA tail, out of saturation, and the copy ran 18 % high. 32 fins rather than 48 raise the diode voltage, which keeps the ring share centred within 0.05 ns at ff, 125 C with a 5 uA tail} -200 3440 0 0 0.2 0.2 {}
