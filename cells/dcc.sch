v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dcc5}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dcc4}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dcc3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=dcc2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dcc1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dcc0}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 -300 0 0 {name=M0p model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -270 0 1 {name=l0a lab=a0}
C {lab_pin.sym} 20 -330 0 1 {name=l0b lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l0c lab=in}
C {lab_pin.sym} 20 -300 0 1 {name=l0d lab=vdd}
T {2/3 fins: light load (0.3 fF) on the ring tap. It inverts the tap, whose 57 to 62 % duty becomes 38 to 43 %, where the bank has range} 70 -350 0 0 0.2 0.2 {}
C {nfet.sym} 260 -300 0 0 {name=M0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 -330 0 1 {name=l0e lab=a0}
C {lab_pin.sym} 280 -270 0 1 {name=l0f lab=vss}
C {lab_pin.sym} 240 -300 0 0 {name=l0g lab=in}
C {lab_pin.sym} 280 -300 0 1 {name=l0h lab=vss}
C {cap.sym} 520 -300 0 0 {name=Cw0 value=\{cwire\}}
C {lab_pin.sym} 520 -330 0 1 {name=l0i lab=a0}
C {lab_pin.sym} 520 -270 0 1 {name=l0j lab=vss}
C {pfet.sym} 0 0 0 0 {name=M1p model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2/3 fins: second input inverter} 70 -50 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=M1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 520 0 0 0 {name=M2p model=pmos_lvt nfin=10}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {8/10 fins: drives 230 bank gate fins (13 fF)} 590 -50 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=M2n model=nmos_lvt nfin=8}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 1040 0 0 0 {name=Mbp model=pmos_lvt nfin=44}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {44/60 fins: base strength, the extra pull-down puts code 32 about 2 % above the tap duty} 1110 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=Mbn model=nmos_lvt nfin=60}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 160 0 0 {name=Mu5 model=pmos_lvt nfin=32}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=pu5}
C {lab_pin.sym} 20 130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=a2}
C {lab_pin.sym} 20 160 0 1 {name=l28 lab=vdd}
T {bit legs: 2^b fins per device, pull-up on for a 0, pull-down on for a 1} 70 110 0 0 0.2 0.2 {}
C {pfet.sym} 260 160 0 0 {name=Mus5 model=pmos_lvt nfin=32}
C {lab_pin.sym} 280 190 0 1 {name=l29 lab=x}
C {lab_pin.sym} 280 130 0 1 {name=l30 lab=pu5}
C {lab_pin.sym} 240 160 0 0 {name=l31 lab=dcc5}
C {lab_pin.sym} 280 160 0 1 {name=l32 lab=vdd}
C {nfet.sym} 520 160 0 0 {name=Md5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 540 130 0 1 {name=l33 lab=pd5}
C {lab_pin.sym} 540 190 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 540 160 0 1 {name=l36 lab=vss}
C {nfet.sym} 780 160 0 0 {name=Mds5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 800 130 0 1 {name=l37 lab=x}
C {lab_pin.sym} 800 190 0 1 {name=l38 lab=pd5}
C {lab_pin.sym} 760 160 0 0 {name=l39 lab=dcc5}
C {lab_pin.sym} 800 160 0 1 {name=l40 lab=vss}
C {pfet.sym} 1040 160 0 0 {name=Mu4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 190 0 1 {name=l41 lab=pu4}
C {lab_pin.sym} 1060 130 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 1060 160 0 1 {name=l44 lab=vdd}
T {bit 4 leg} 1110 110 0 0 0.2 0.2 {}
C {pfet.sym} 1300 160 0 0 {name=Mus4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1320 130 0 1 {name=l46 lab=pu4}
C {lab_pin.sym} 1280 160 0 0 {name=l47 lab=dcc4}
C {lab_pin.sym} 1320 160 0 1 {name=l48 lab=vdd}
C {nfet.sym} 0 320 0 0 {name=Md4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=pd4}
C {lab_pin.sym} 20 350 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=a2}
C {lab_pin.sym} 20 320 0 1 {name=l52 lab=vss}
C {nfet.sym} 260 320 0 0 {name=Mds4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 280 290 0 1 {name=l53 lab=x}
C {lab_pin.sym} 280 350 0 1 {name=l54 lab=pd4}
C {lab_pin.sym} 240 320 0 0 {name=l55 lab=dcc4}
C {lab_pin.sym} 280 320 0 1 {name=l56 lab=vss}
C {pfet.sym} 520 320 0 0 {name=Mu3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 540 350 0 1 {name=l57 lab=pu3}
C {lab_pin.sym} 540 290 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 540 320 0 1 {name=l60 lab=vdd}
T {bit 3 leg} 590 270 0 0 0.2 0.2 {}
C {pfet.sym} 780 320 0 0 {name=Mus3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 800 350 0 1 {name=l61 lab=x}
C {lab_pin.sym} 800 290 0 1 {name=l62 lab=pu3}
C {lab_pin.sym} 760 320 0 0 {name=l63 lab=dcc3}
C {lab_pin.sym} 800 320 0 1 {name=l64 lab=vdd}
C {nfet.sym} 1040 320 0 0 {name=Md3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1060 290 0 1 {name=l65 lab=pd3}
C {lab_pin.sym} 1060 350 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 1060 320 0 1 {name=l68 lab=vss}
C {nfet.sym} 1300 320 0 0 {name=Mds3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1320 290 0 1 {name=l69 lab=x}
C {lab_pin.sym} 1320 350 0 1 {name=l70 lab=pd3}
C {lab_pin.sym} 1280 320 0 0 {name=l71 lab=dcc3}
C {lab_pin.sym} 1320 320 0 1 {name=l72 lab=vss}
C {pfet.sym} 0 480 0 0 {name=Mu2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 510 0 1 {name=l73 lab=pu2}
C {lab_pin.sym} 20 450 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 20 480 0 1 {name=l76 lab=vdd}
T {bit 2 leg} 70 430 0 0 0.2 0.2 {}
C {pfet.sym} 260 480 0 0 {name=Mus2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 280 510 0 1 {name=l77 lab=x}
C {lab_pin.sym} 280 450 0 1 {name=l78 lab=pu2}
C {lab_pin.sym} 240 480 0 0 {name=l79 lab=dcc2}
C {lab_pin.sym} 280 480 0 1 {name=l80 lab=vdd}
C {nfet.sym} 520 480 0 0 {name=Md2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 450 0 1 {name=l81 lab=pd2}
C {lab_pin.sym} 540 510 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l83 lab=a2}
C {lab_pin.sym} 540 480 0 1 {name=l84 lab=vss}
C {nfet.sym} 780 480 0 0 {name=Mds2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 800 450 0 1 {name=l85 lab=x}
C {lab_pin.sym} 800 510 0 1 {name=l86 lab=pd2}
C {lab_pin.sym} 760 480 0 0 {name=l87 lab=dcc2}
C {lab_pin.sym} 800 480 0 1 {name=l88 lab=vss}
C {pfet.sym} 1040 480 0 0 {name=Mu1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 510 0 1 {name=l89 lab=pu1}
C {lab_pin.sym} 1060 450 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l91 lab=a2}
C {lab_pin.sym} 1060 480 0 1 {name=l92 lab=vdd}
T {bit 1 leg} 1110 430 0 0 0.2 0.2 {}
C {pfet.sym} 1300 480 0 0 {name=Mus1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 510 0 1 {name=l93 lab=x}
C {lab_pin.sym} 1320 450 0 1 {name=l94 lab=pu1}
C {lab_pin.sym} 1280 480 0 0 {name=l95 lab=dcc1}
C {lab_pin.sym} 1320 480 0 1 {name=l96 lab=vdd}
C {nfet.sym} 0 640 0 0 {name=Md1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 610 0 1 {name=l97 lab=pd1}
C {lab_pin.sym} 20 670 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l99 lab=a2}
C {lab_pin.sym} 20 640 0 1 {name=l100 lab=vss}
C {nfet.sym} 260 640 0 0 {name=Mds1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 610 0 1 {name=l101 lab=x}
C {lab_pin.sym} 280 670 0 1 {name=l102 lab=pd1}
C {lab_pin.sym} 240 640 0 0 {name=l103 lab=dcc1}
C {lab_pin.sym} 280 640 0 1 {name=l104 lab=vss}
C {pfet.sym} 520 640 0 0 {name=Mu0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 670 0 1 {name=l105 lab=pu0}
C {lab_pin.sym} 540 610 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 500 640 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 540 640 0 1 {name=l108 lab=vdd}
T {bit 0 leg} 590 590 0 0 0.2 0.2 {}
C {pfet.sym} 780 640 0 0 {name=Mus0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 800 670 0 1 {name=l109 lab=x}
C {lab_pin.sym} 800 610 0 1 {name=l110 lab=pu0}
C {lab_pin.sym} 760 640 0 0 {name=l111 lab=dcc0}
C {lab_pin.sym} 800 640 0 1 {name=l112 lab=vdd}
C {nfet.sym} 1040 640 0 0 {name=Md0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 610 0 1 {name=l113 lab=pd0}
C {lab_pin.sym} 1060 670 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l115 lab=a2}
C {lab_pin.sym} 1060 640 0 1 {name=l116 lab=vss}
C {nfet.sym} 1300 640 0 0 {name=Mds0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1320 610 0 1 {name=l117 lab=x}
C {lab_pin.sym} 1320 670 0 1 {name=l118 lab=pd0}
C {lab_pin.sym} 1280 640 0 0 {name=l119 lab=dcc0}
C {lab_pin.sym} 1320 640 0 1 {name=l120 lab=vss}
C {cap.sym} 0 800 0 0 {name=Cx value=\{80f*cscale\}}
C {lab_pin.sym} 0 770 0 0 {name=l121 lab=x}
C {lab_pin.sym} 0 830 0 0 {name=l122 lab=vss}
T {80 fF: slows x so that the 63 codes span 21 % at 8 GHz} 70 750 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=M4p model=pmos_lvt nfin=5}
C {lab_pin.sym} 280 830 0 1 {name=l123 lab=out}
C {lab_pin.sym} 280 770 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l125 lab=x}
C {lab_pin.sym} 280 800 0 1 {name=l126 lab=vdd}
T {3/5 fins: squares the slow x edges, drives the driver input} 330 750 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=M4n model=nmos_lvt nfin=3}
C {lab_pin.sym} 540 770 0 1 {name=l127 lab=out}
C {lab_pin.sym} 540 830 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l129 lab=x}
C {lab_pin.sym} 540 800 0 1 {name=l130 lab=vss}
C {cap.sym} 0 1120 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 1090 0 0 {name=l131 lab=a1}
C {lab_pin.sym} 0 1150 0 0 {name=l132 lab=vss}
C {cap.sym} 120 1120 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 1090 0 0 {name=l133 lab=a2}
C {lab_pin.sym} 120 1150 0 0 {name=l134 lab=vss}
C {cap.sym} 240 1120 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 1090 0 0 {name=l135 lab=x}
C {lab_pin.sym} 240 1150 0 0 {name=l136 lab=vss}
C {cap.sym} 360 1120 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 1090 0 0 {name=l137 lab=pu5}
C {lab_pin.sym} 360 1150 0 0 {name=l138 lab=vss}
C {cap.sym} 480 1120 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 1090 0 0 {name=l139 lab=pd5}
C {lab_pin.sym} 480 1150 0 0 {name=l140 lab=vss}
C {cap.sym} 600 1120 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 1090 0 0 {name=l141 lab=pu4}
C {lab_pin.sym} 600 1150 0 0 {name=l142 lab=vss}
C {cap.sym} 720 1120 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 1090 0 0 {name=l143 lab=pd4}
C {lab_pin.sym} 720 1150 0 0 {name=l144 lab=vss}
C {cap.sym} 840 1120 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 1090 0 0 {name=l145 lab=pu3}
C {lab_pin.sym} 840 1150 0 0 {name=l146 lab=vss}
C {cap.sym} 960 1120 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 960 1090 0 0 {name=l147 lab=pd3}
C {lab_pin.sym} 960 1150 0 0 {name=l148 lab=vss}
C {cap.sym} 1080 1120 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1080 1090 0 0 {name=l149 lab=pu2}
C {lab_pin.sym} 1080 1150 0 0 {name=l150 lab=vss}
C {cap.sym} 1200 1120 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1200 1090 0 0 {name=l151 lab=pd2}
C {lab_pin.sym} 1200 1150 0 0 {name=l152 lab=vss}
C {cap.sym} 1320 1120 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1320 1090 0 0 {name=l153 lab=pu1}
C {lab_pin.sym} 1320 1150 0 0 {name=l154 lab=vss}
C {cap.sym} 0 1240 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 0 1210 0 0 {name=l155 lab=pd1}
C {lab_pin.sym} 0 1270 0 0 {name=l156 lab=vss}
C {cap.sym} 120 1240 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 120 1210 0 0 {name=l157 lab=pu0}
C {lab_pin.sym} 120 1270 0 0 {name=l158 lab=vss}
C {cap.sym} 240 1240 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 240 1210 0 0 {name=l159 lab=pd0}
C {lab_pin.sym} 240 1270 0 0 {name=l160 lab=vss}
T {wire load on every internal net} 0 1040 0 0 0.2 0.2 {}
T {1-fin keepers for the legs the code turns off: dcc5_b holds pu5 at vdd while dcc5 is high and pd5 at vss while it is low, the levels Mu5 and Md5 leave them at, so the keepers never switch and never reach x. A DC path for both nodes at -40 C} 70 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Mkip5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=dcc5_b}
C {lab_pin.sym} 20 1410 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l163 lab=dcc5}
C {lab_pin.sym} 20 1440 0 1 {name=l164 lab=vdd}
C {nfet.sym} 260 1440 0 0 {name=Mkin5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 1410 0 1 {name=l165 lab=dcc5_b}
C {lab_pin.sym} 280 1470 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 240 1440 0 0 {name=l167 lab=dcc5}
C {lab_pin.sym} 280 1440 0 1 {name=l168 lab=vss}
C {pfet.sym} 520 1440 0 0 {name=Mku5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1470 0 1 {name=l169 lab=pu5}
C {lab_pin.sym} 540 1410 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l171 lab=dcc5_b}
C {lab_pin.sym} 540 1440 0 1 {name=l172 lab=vdd}
C {nfet.sym} 780 1440 0 0 {name=Mkd5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 1410 0 1 {name=l173 lab=pd5}
C {lab_pin.sym} 800 1470 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 760 1440 0 0 {name=l175 lab=dcc5_b}
C {lab_pin.sym} 800 1440 0 1 {name=l176 lab=vss}
C {cap.sym} 1040 1440 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1040 1410 0 0 {name=l177 lab=dcc5_b}
C {lab_pin.sym} 1040 1470 0 0 {name=l178 lab=vss}
T {bit 4 keepers} 70 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1640 0 0 {name=Mkip4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1670 0 1 {name=l179 lab=dcc4_b}
C {lab_pin.sym} 20 1610 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} -20 1640 0 0 {name=l181 lab=dcc4}
C {lab_pin.sym} 20 1640 0 1 {name=l182 lab=vdd}
C {nfet.sym} 260 1640 0 0 {name=Mkin4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 1610 0 1 {name=l183 lab=dcc4_b}
C {lab_pin.sym} 280 1670 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 240 1640 0 0 {name=l185 lab=dcc4}
C {lab_pin.sym} 280 1640 0 1 {name=l186 lab=vss}
C {pfet.sym} 520 1640 0 0 {name=Mku4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1670 0 1 {name=l187 lab=pu4}
C {lab_pin.sym} 540 1610 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 500 1640 0 0 {name=l189 lab=dcc4_b}
C {lab_pin.sym} 540 1640 0 1 {name=l190 lab=vdd}
C {nfet.sym} 780 1640 0 0 {name=Mkd4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 1610 0 1 {name=l191 lab=pd4}
C {lab_pin.sym} 800 1670 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 760 1640 0 0 {name=l193 lab=dcc4_b}
C {lab_pin.sym} 800 1640 0 1 {name=l194 lab=vss}
C {cap.sym} 1040 1640 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 1040 1610 0 0 {name=l195 lab=dcc4_b}
C {lab_pin.sym} 1040 1670 0 0 {name=l196 lab=vss}
T {bit 3 keepers} 70 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 1840 0 0 {name=Mkip3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1870 0 1 {name=l197 lab=dcc3_b}
C {lab_pin.sym} 20 1810 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} -20 1840 0 0 {name=l199 lab=dcc3}
C {lab_pin.sym} 20 1840 0 1 {name=l200 lab=vdd}
C {nfet.sym} 260 1840 0 0 {name=Mkin3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 1810 0 1 {name=l201 lab=dcc3_b}
C {lab_pin.sym} 280 1870 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 240 1840 0 0 {name=l203 lab=dcc3}
C {lab_pin.sym} 280 1840 0 1 {name=l204 lab=vss}
C {pfet.sym} 520 1840 0 0 {name=Mku3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1870 0 1 {name=l205 lab=pu3}
C {lab_pin.sym} 540 1810 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 500 1840 0 0 {name=l207 lab=dcc3_b}
C {lab_pin.sym} 540 1840 0 1 {name=l208 lab=vdd}
C {nfet.sym} 780 1840 0 0 {name=Mkd3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 1810 0 1 {name=l209 lab=pd3}
C {lab_pin.sym} 800 1870 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 760 1840 0 0 {name=l211 lab=dcc3_b}
C {lab_pin.sym} 800 1840 0 1 {name=l212 lab=vss}
C {cap.sym} 1040 1840 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 1040 1810 0 0 {name=l213 lab=dcc3_b}
C {lab_pin.sym} 1040 1870 0 0 {name=l214 lab=vss}
T {bit 2 keepers} 70 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2040 0 0 {name=Mkip2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2070 0 1 {name=l215 lab=dcc2_b}
C {lab_pin.sym} 20 2010 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} -20 2040 0 0 {name=l217 lab=dcc2}
C {lab_pin.sym} 20 2040 0 1 {name=l218 lab=vdd}
C {nfet.sym} 260 2040 0 0 {name=Mkin2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 2010 0 1 {name=l219 lab=dcc2_b}
C {lab_pin.sym} 280 2070 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 240 2040 0 0 {name=l221 lab=dcc2}
C {lab_pin.sym} 280 2040 0 1 {name=l222 lab=vss}
C {pfet.sym} 520 2040 0 0 {name=Mku2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 2070 0 1 {name=l223 lab=pu2}
C {lab_pin.sym} 540 2010 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 500 2040 0 0 {name=l225 lab=dcc2_b}
C {lab_pin.sym} 540 2040 0 1 {name=l226 lab=vdd}
C {nfet.sym} 780 2040 0 0 {name=Mkd2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 2010 0 1 {name=l227 lab=pd2}
C {lab_pin.sym} 800 2070 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 760 2040 0 0 {name=l229 lab=dcc2_b}
C {lab_pin.sym} 800 2040 0 1 {name=l230 lab=vss}
C {cap.sym} 1040 2040 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 1040 2010 0 0 {name=l231 lab=dcc2_b}
C {lab_pin.sym} 1040 2070 0 0 {name=l232 lab=vss}
T {bit 1 keepers} 70 2190 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=Mkip1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2270 0 1 {name=l233 lab=dcc1_b}
C {lab_pin.sym} 20 2210 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l235 lab=dcc1}
C {lab_pin.sym} 20 2240 0 1 {name=l236 lab=vdd}
C {nfet.sym} 260 2240 0 0 {name=Mkin1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 2210 0 1 {name=l237 lab=dcc1_b}
C {lab_pin.sym} 280 2270 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 240 2240 0 0 {name=l239 lab=dcc1}
C {lab_pin.sym} 280 2240 0 1 {name=l240 lab=vss}
C {pfet.sym} 520 2240 0 0 {name=Mku1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 2270 0 1 {name=l241 lab=pu1}
C {lab_pin.sym} 540 2210 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 500 2240 0 0 {name=l243 lab=dcc1_b}
C {lab_pin.sym} 540 2240 0 1 {name=l244 lab=vdd}
C {nfet.sym} 780 2240 0 0 {name=Mkd1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 2210 0 1 {name=l245 lab=pd1}
C {lab_pin.sym} 800 2270 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 760 2240 0 0 {name=l247 lab=dcc1_b}
C {lab_pin.sym} 800 2240 0 1 {name=l248 lab=vss}
C {cap.sym} 1040 2240 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 1040 2210 0 0 {name=l249 lab=dcc1_b}
C {lab_pin.sym} 1040 2270 0 0 {name=l250 lab=vss}
T {bit 0 keepers} 70 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2440 0 0 {name=Mkip0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2470 0 1 {name=l251 lab=dcc0_b}
C {lab_pin.sym} 20 2410 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} -20 2440 0 0 {name=l253 lab=dcc0}
C {lab_pin.sym} 20 2440 0 1 {name=l254 lab=vdd}
C {nfet.sym} 260 2440 0 0 {name=Mkin0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 2410 0 1 {name=l255 lab=dcc0_b}
C {lab_pin.sym} 280 2470 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 240 2440 0 0 {name=l257 lab=dcc0}
C {lab_pin.sym} 280 2440 0 1 {name=l258 lab=vss}
C {pfet.sym} 520 2440 0 0 {name=Mku0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 2470 0 1 {name=l259 lab=pu0}
C {lab_pin.sym} 540 2410 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 500 2440 0 0 {name=l261 lab=dcc0_b}
C {lab_pin.sym} 540 2440 0 1 {name=l262 lab=vdd}
C {nfet.sym} 780 2440 0 0 {name=Mkd0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 2410 0 1 {name=l263 lab=pd0}
C {lab_pin.sym} 800 2470 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 760 2440 0 0 {name=l265 lab=dcc0_b}
C {lab_pin.sym} 800 2440 0 1 {name=l266 lab=vss}
C {cap.sym} 1040 2440 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 1040 2410 0 0 {name=l267 lab=dcc0_b}
C {lab_pin.sym} 1040 2470 0 0 {name=l268 lab=vss}
