v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ictl}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=dcc5}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=dcc4}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=dcc3}
C {ipin.sym} -400 0 0 0 {name=p6 lab=dcc2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=dcc1}
C {ipin.sym} -400 80 0 0 {name=p8 lab=dcc0}
C {opin.sym} -400 120 0 0 {name=p9 lab=out}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Mi0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2/3 fins: the same load on the ring tap as before} 30 40 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=Mi0p model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=a0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=Mi1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a0}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=Mi1p model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a0}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=Mi2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {drives stage A's switch and reset} 830 40 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=Mi2p model=pmos_lvt nfin=5}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=s}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Mma model=nmos_slvt nfin=17}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ictl}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {ramp current from ictl} 1230 40 0 0 0.15 0.15 {}
C {nfet.sym} 1400 0 0 0 {name=Mwa model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=xa}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=s}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=sa}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {switch} 1430 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Mra model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=s}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {reset} 30 240 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=Mca0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=on0}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=xa}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=on0}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vss}
T {1-fin unit times 2^b} 230 240 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=Mca1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=on1}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=on1}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {nfet.sym} 600 200 0 0 {name=Mca2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=on2}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=xa}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=on2}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vss}
C {nfet.sym} 800 200 0 0 {name=Mca3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=on3}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=xa}
C {lab_pin.sym} 820 230 0 1 {name=l51 lab=on3}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=Mca4 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=on4}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=on4}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=Mca5 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=on5}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=on5}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=Msan model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=ya}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}
T {senses the ramp} 1430 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Msap model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=ya}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=xa}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {nfet.sym} 200 400 0 0 {name=Mman model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=za}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=ya}
C {lab_pin.sym} 220 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vss}
C {pfet.sym} 400 400 0 0 {name=Mmap model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 430 0 1 {name=l73 lab=za}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=ya}
C {lab_pin.sym} 420 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=Mmb model=nmos_slvt nfin=17}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=ictl}
C {lab_pin.sym} 620 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vss}
C {nfet.sym} 800 400 0 0 {name=Mwb model=nmos_lvt nfin=8}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=xb}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=za}
C {lab_pin.sym} 820 430 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vss}
T {switch} 830 440 0 0 0.15 0.15 {}
C {pfet.sym} 1000 400 0 0 {name=Mrb model=pmos_lvt nfin=16}
C {lab_pin.sym} 1020 430 0 1 {name=l85 lab=xb}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=za}
C {lab_pin.sym} 1020 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
T {reset} 1030 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=Mcb0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=off0}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=xb}
C {lab_pin.sym} 1220 430 0 1 {name=l91 lab=off0}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
T {1-fin unit times 2^b} 1230 440 0 0 0.15 0.15 {}
C {nfet.sym} 1400 400 0 0 {name=Mcb1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=off1}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=xb}
C {lab_pin.sym} 1420 430 0 1 {name=l95 lab=off1}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vss}
C {nfet.sym} 0 600 0 0 {name=Mcb2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=off2}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=xb}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=off2}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {nfet.sym} 200 600 0 0 {name=Mcb3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=off3}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=off3}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
C {nfet.sym} 400 600 0 0 {name=Mcb4 model=nmos_slvt nfin=16}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=off4}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=xb}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=off4}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
C {nfet.sym} 600 600 0 0 {name=Mcb5 model=nmos_slvt nfin=32}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=off5}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=xb}
C {lab_pin.sym} 620 630 0 1 {name=l111 lab=off5}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vss}
C {nfet.sym} 800 600 0 0 {name=Mcbbase model=nmos_slvt nfin=36}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=xb}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vss}
T {fixed share} 830 640 0 0 0.15 0.15 {}
C {nfet.sym} 1000 600 0 0 {name=Msbn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 570 0 1 {name=l117 lab=yb}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=xb}
C {lab_pin.sym} 1020 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=Msbp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 630 0 1 {name=l121 lab=yb}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=xb}
C {lab_pin.sym} 1220 570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vdd}
C {nfet.sym} 1400 600 0 0 {name=Mobn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=out}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=yb}
C {lab_pin.sym} 1420 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vss}
C {pfet.sym} 0 800 0 0 {name=Mobp model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=yb}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {nfet.sym} 200 800 0 0 {name=Mk0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 770 0 1 {name=l133 lab=off0}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=dcc0}
C {lab_pin.sym} 220 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=vss}
T {drivers scale with their plates} 230 840 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=Mk0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 830 0 1 {name=l137 lab=off0}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=dcc0}
C {lab_pin.sym} 420 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vdd}
C {nfet.sym} 600 800 0 0 {name=Mq0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 770 0 1 {name=l141 lab=on0}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=off0}
C {lab_pin.sym} 620 830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=vss}
C {pfet.sym} 800 800 0 0 {name=Mq0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 830 0 1 {name=l145 lab=on0}
C {lab_pin.sym} 780 800 0 0 {name=l146 lab=off0}
C {lab_pin.sym} 820 770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=vdd}
C {nfet.sym} 1000 800 0 0 {name=Mk1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 770 0 1 {name=l149 lab=off1}
C {lab_pin.sym} 980 800 0 0 {name=l150 lab=dcc1}
C {lab_pin.sym} 1020 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=Mk1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 830 0 1 {name=l153 lab=off1}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=dcc1}
C {lab_pin.sym} 1220 770 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=vdd}
C {nfet.sym} 1400 800 0 0 {name=Mq1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 770 0 1 {name=l157 lab=on1}
C {lab_pin.sym} 1380 800 0 0 {name=l158 lab=off1}
C {lab_pin.sym} 1420 830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=Mq1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=on1}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=off1}
C {lab_pin.sym} 20 970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
C {nfet.sym} 200 1000 0 0 {name=Mk2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=off2}
C {lab_pin.sym} 180 1000 0 0 {name=l166 lab=dcc2}
C {lab_pin.sym} 220 1030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=vss}
C {pfet.sym} 400 1000 0 0 {name=Mk2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1030 0 1 {name=l169 lab=off2}
C {lab_pin.sym} 380 1000 0 0 {name=l170 lab=dcc2}
C {lab_pin.sym} 420 970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l172 lab=vdd}
C {nfet.sym} 600 1000 0 0 {name=Mq2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 970 0 1 {name=l173 lab=on2}
C {lab_pin.sym} 580 1000 0 0 {name=l174 lab=off2}
C {lab_pin.sym} 620 1030 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l176 lab=vss}
C {pfet.sym} 800 1000 0 0 {name=Mq2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 820 1030 0 1 {name=l177 lab=on2}
C {lab_pin.sym} 780 1000 0 0 {name=l178 lab=off2}
C {lab_pin.sym} 820 970 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l180 lab=vdd}
C {nfet.sym} 1000 1000 0 0 {name=Mk3n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 970 0 1 {name=l181 lab=off3}
C {lab_pin.sym} 980 1000 0 0 {name=l182 lab=dcc3}
C {lab_pin.sym} 1020 1030 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l184 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=Mk3p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 1030 0 1 {name=l185 lab=off3}
C {lab_pin.sym} 1180 1000 0 0 {name=l186 lab=dcc3}
C {lab_pin.sym} 1220 970 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l188 lab=vdd}
C {nfet.sym} 1400 1000 0 0 {name=Mq3n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 970 0 1 {name=l189 lab=on3}
C {lab_pin.sym} 1380 1000 0 0 {name=l190 lab=off3}
C {lab_pin.sym} 1420 1030 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l192 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=Mq3p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1230 0 1 {name=l193 lab=on3}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=off3}
C {lab_pin.sym} 20 1170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
C {nfet.sym} 200 1200 0 0 {name=Mk4n model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 1170 0 1 {name=l197 lab=off4}
C {lab_pin.sym} 180 1200 0 0 {name=l198 lab=dcc4}
C {lab_pin.sym} 220 1230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l200 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=Mk4p model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 1230 0 1 {name=l201 lab=off4}
C {lab_pin.sym} 380 1200 0 0 {name=l202 lab=dcc4}
C {lab_pin.sym} 420 1170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l204 lab=vdd}
C {nfet.sym} 600 1200 0 0 {name=Mq4n model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 1170 0 1 {name=l205 lab=on4}
C {lab_pin.sym} 580 1200 0 0 {name=l206 lab=off4}
C {lab_pin.sym} 620 1230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l208 lab=vss}
C {pfet.sym} 800 1200 0 0 {name=Mq4p model=pmos_lvt nfin=8}
C {lab_pin.sym} 820 1230 0 1 {name=l209 lab=on4}
C {lab_pin.sym} 780 1200 0 0 {name=l210 lab=off4}
C {lab_pin.sym} 820 1170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l212 lab=vdd}
C {nfet.sym} 1000 1200 0 0 {name=Mk5n model=nmos_lvt nfin=16}
C {lab_pin.sym} 1020 1170 0 1 {name=l213 lab=off5}
C {lab_pin.sym} 980 1200 0 0 {name=l214 lab=dcc5}
C {lab_pin.sym} 1020 1230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l216 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=Mk5p model=pmos_lvt nfin=16}
C {lab_pin.sym} 1220 1230 0 1 {name=l217 lab=off5}
C {lab_pin.sym} 1180 1200 0 0 {name=l218 lab=dcc5}
C {lab_pin.sym} 1220 1170 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l220 lab=vdd}
C {nfet.sym} 1400 1200 0 0 {name=Mq5n model=nmos_lvt nfin=16}
C {lab_pin.sym} 1420 1170 0 1 {name=l221 lab=on5}
C {lab_pin.sym} 1380 1200 0 0 {name=l222 lab=off5}
C {lab_pin.sym} 1420 1230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l224 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=Mq5p model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 1430 0 1 {name=l225 lab=on5}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=off5}
C {lab_pin.sym} 20 1370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
C {cap.sym} 200 1400 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 1370 0 0 {name=l229 lab=a0}
C {lab_pin.sym} 200 1430 0 0 {name=l230 lab=vss}
C {cap.sym} 400 1400 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 400 1370 0 0 {name=l231 lab=a1}
C {lab_pin.sym} 400 1430 0 0 {name=l232 lab=vss}
C {cap.sym} 600 1400 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 600 1370 0 0 {name=l233 lab=s}
C {lab_pin.sym} 600 1430 0 0 {name=l234 lab=vss}
C {cap.sym} 800 1400 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 800 1370 0 0 {name=l235 lab=sa}
C {lab_pin.sym} 800 1430 0 0 {name=l236 lab=vss}
C {cap.sym} 1000 1400 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1000 1370 0 0 {name=l237 lab=xa}
C {lab_pin.sym} 1000 1430 0 0 {name=l238 lab=vss}
C {cap.sym} 1200 1400 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1200 1370 0 0 {name=l239 lab=ya}
C {lab_pin.sym} 1200 1430 0 0 {name=l240 lab=vss}
C {cap.sym} 1400 1400 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1400 1370 0 0 {name=l241 lab=za}
C {lab_pin.sym} 1400 1430 0 0 {name=l242 lab=vss}
C {cap.sym} 0 1600 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l243 lab=sb}
C {lab_pin.sym} 0 1630 0 0 {name=l244 lab=vss}
C {cap.sym} 200 1600 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 200 1570 0 0 {name=l245 lab=xb}
C {lab_pin.sym} 200 1630 0 0 {name=l246 lab=vss}
C {cap.sym} 400 1600 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l247 lab=yb}
C {lab_pin.sym} 400 1630 0 0 {name=l248 lab=vss}
C {cap.sym} 600 1600 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 600 1570 0 0 {name=l249 lab=out}
C {lab_pin.sym} 600 1630 0 0 {name=l250 lab=vss}
C {cap.sym} 800 1600 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 800 1570 0 0 {name=l251 lab=off0}
C {lab_pin.sym} 800 1630 0 0 {name=l252 lab=vss}
C {cap.sym} 1000 1600 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l253 lab=on0}
C {lab_pin.sym} 1000 1630 0 0 {name=l254 lab=vss}
C {cap.sym} 1200 1600 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 1200 1570 0 0 {name=l255 lab=off1}
C {lab_pin.sym} 1200 1630 0 0 {name=l256 lab=vss}
C {cap.sym} 1400 1600 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 1400 1570 0 0 {name=l257 lab=on1}
C {lab_pin.sym} 1400 1630 0 0 {name=l258 lab=vss}
C {cap.sym} 0 1800 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 0 1770 0 0 {name=l259 lab=off2}
C {lab_pin.sym} 0 1830 0 0 {name=l260 lab=vss}
C {cap.sym} 200 1800 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 200 1770 0 0 {name=l261 lab=on2}
C {lab_pin.sym} 200 1830 0 0 {name=l262 lab=vss}
C {cap.sym} 400 1800 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 400 1770 0 0 {name=l263 lab=off3}
C {lab_pin.sym} 400 1830 0 0 {name=l264 lab=vss}
C {cap.sym} 600 1800 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 600 1770 0 0 {name=l265 lab=on3}
C {lab_pin.sym} 600 1830 0 0 {name=l266 lab=vss}
C {cap.sym} 800 1800 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 800 1770 0 0 {name=l267 lab=off4}
C {lab_pin.sym} 800 1830 0 0 {name=l268 lab=vss}
C {cap.sym} 1000 1800 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1000 1770 0 0 {name=l269 lab=on4}
C {lab_pin.sym} 1000 1830 0 0 {name=l270 lab=vss}
C {cap.sym} 1200 1800 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1200 1770 0 0 {name=l271 lab=off5}
C {lab_pin.sym} 1200 1830 0 0 {name=l272 lab=vss}
C {cap.sym} 1400 1800 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1400 1770 0 0 {name=l273 lab=on5}
C {lab_pin.sym} 1400 1830 0 0 {name=l274 lab=vss}
