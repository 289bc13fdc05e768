v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} -400 80 0 0 {name=p3 lab=x}
C {opin.sym} -400 120 0 0 {name=p4 lab=xr}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MA1 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=an1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 0 100 0 0 {name=MA2 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=b}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=an1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=x}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {nfet.sym} 200 0 0 0 {name=MA3 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=b}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=an2}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 200 100 0 0 {name=MA4 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=a}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=an2}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=x}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
C {nfet.sym} 400 0 0 0 {name=MA5 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=an}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=ap1}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {nfet.sym} 400 100 0 0 {name=MA6 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 420 130 0 1 {name=l22 lab=x}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=ap1}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
C {nfet.sym} 600 0 0 0 {name=MA7 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=ap2}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {nfet.sym} 600 100 0 0 {name=MA8 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=an}
C {lab_pin.sym} 620 130 0 1 {name=l30 lab=x}
C {lab_pin.sym} 620 70 0 1 {name=l31 lab=ap2}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
C {nfet.sym} 800 100 0 0 {name=MA9 model=nmos_lvt nfin=5}
C {lab_pin.sym} 780 100 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 70 0 1 {name=l34 lab=x}
C {lab_pin.sym} 820 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=vss}
C {cap.sym} 0 250 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 220 0 1 {name=l37 lab=an1}
C {lab_pin.sym} 0 280 0 1 {name=l38 lab=vss}
C {cap.sym} 80 250 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 80 220 0 1 {name=l39 lab=an2}
C {lab_pin.sym} 80 280 0 1 {name=l40 lab=vss}
C {cap.sym} 160 250 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 160 220 0 1 {name=l41 lab=ap1}
C {lab_pin.sym} 160 280 0 1 {name=l42 lab=vss}
C {cap.sym} 240 250 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 240 220 0 1 {name=l43 lab=ap2}
C {lab_pin.sym} 240 280 0 1 {name=l44 lab=vss}
T {Main XNOR. Each polarity has two stacks with the input order swapped, so the gate is the same seen from a or b} 0 -150 0 0 0.2 0.2 {}
T {Both polarities are NMOS followers of 5 fins, the both-low stacks on the inverted inputs, so the replica's high level equals both of ours} 0 -120 0 0 0.2 0.2 {}
T {at every corner and temperature. PMOS both-low stacks ran 7 % low at tt, 125 C and 5 % high at ff, -40 C, which moved the window centre with them} 0 -95 0 0 0.2 0.2 {}
T {5 fins in triode, about 1.3 kohm, so 130 uA gives V_H = 0.17 V and x stays stiff against the 35 kohm filter} 800 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=MR1 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=rn1}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 700 0 0 {name=MR2 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 700 0 0 {name=l49 lab=b}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=rn1}
C {lab_pin.sym} 20 730 0 1 {name=l51 lab=xr}
C {lab_pin.sym} 20 700 0 1 {name=l52 lab=vss}
C {nfet.sym} 200 600 0 0 {name=MR3 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=b}
C {lab_pin.sym} 220 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=rn2}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=vss}
C {nfet.sym} 200 700 0 0 {name=MR4 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 700 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 220 670 0 1 {name=l58 lab=rn2}
C {lab_pin.sym} 220 730 0 1 {name=l59 lab=xr}
C {lab_pin.sym} 220 700 0 1 {name=l60 lab=vss}
C {nfet.sym} 400 600 0 0 {name=MR5 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 600 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l62 lab=rp1}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l64 lab=vss}
C {nfet.sym} 400 700 0 0 {name=MR6 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 700 0 0 {name=l65 lab=bn}
C {lab_pin.sym} 420 730 0 1 {name=l66 lab=xr}
C {lab_pin.sym} 420 670 0 1 {name=l67 lab=rp1}
C {lab_pin.sym} 420 700 0 1 {name=l68 lab=vss}
C {nfet.sym} 600 600 0 0 {name=MR7 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 600 0 0 {name=l69 lab=bn}
C {lab_pin.sym} 620 630 0 1 {name=l70 lab=rp2}
C {lab_pin.sym} 620 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=vss}
C {nfet.sym} 600 700 0 0 {name=MR8 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 700 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 730 0 1 {name=l74 lab=xr}
C {lab_pin.sym} 620 670 0 1 {name=l75 lab=rp2}
C {lab_pin.sym} 620 700 0 1 {name=l76 lab=vss}
C {nfet.sym} 800 700 0 0 {name=MR9 model=nmos_lvt nfin=5}
C {lab_pin.sym} 780 700 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 670 0 1 {name=l78 lab=xr}
C {lab_pin.sym} 820 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l80 lab=vss}
C {cap.sym} 0 850 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 0 820 0 1 {name=l81 lab=rn1}
C {lab_pin.sym} 0 880 0 1 {name=l82 lab=vss}
C {cap.sym} 80 850 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 80 820 0 1 {name=l83 lab=rn2}
C {lab_pin.sym} 80 880 0 1 {name=l84 lab=vss}
C {cap.sym} 160 850 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 160 820 0 1 {name=l85 lab=rp1}
C {lab_pin.sym} 160 880 0 1 {name=l86 lab=vss}
C {cap.sym} 240 850 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 240 820 0 1 {name=l87 lab=rp2}
C {lab_pin.sym} 240 880 0 1 {name=l88 lab=vss}
T {Replica XNOR(b, high). Its both-low stacks (on bn and a low input) never conduct and are kept so that b and bn see the same load as a and an} 0 500 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=MD1 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=a}
C {lab_pin.sym} 20 1170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=dn1}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vss}
C {nfet.sym} 0 1300 0 0 {name=MD2 model=nmos_lvt nfin=5}
C {lab_pin.sym} -20 1300 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1270 0 1 {name=l94 lab=dn1}
C {lab_pin.sym} 20 1330 0 1 {name=l95 lab=xd}
C {lab_pin.sym} 20 1300 0 1 {name=l96 lab=vss}
C {nfet.sym} 200 1200 0 0 {name=MD3 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 1200 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 220 1170 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l99 lab=dn2}
C {lab_pin.sym} 220 1200 0 1 {name=l100 lab=vss}
C {nfet.sym} 200 1300 0 0 {name=MD4 model=nmos_lvt nfin=5}
C {lab_pin.sym} 180 1300 0 0 {name=l101 lab=a}
C {lab_pin.sym} 220 1270 0 1 {name=l102 lab=dn2}
C {lab_pin.sym} 220 1330 0 1 {name=l103 lab=xd}
C {lab_pin.sym} 220 1300 0 1 {name=l104 lab=vss}
C {nfet.sym} 400 1200 0 0 {name=MD5 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 1200 0 0 {name=l105 lab=an}
C {lab_pin.sym} 420 1230 0 1 {name=l106 lab=dp1}
C {lab_pin.sym} 420 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l108 lab=vss}
C {nfet.sym} 400 1300 0 0 {name=MD6 model=nmos_lvt nfin=5}
C {lab_pin.sym} 380 1300 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 420 1330 0 1 {name=l110 lab=xd}
C {lab_pin.sym} 420 1270 0 1 {name=l111 lab=dp1}
C {lab_pin.sym} 420 1300 0 1 {name=l112 lab=vss}
C {nfet.sym} 600 1200 0 0 {name=MD7 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 1200 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l114 lab=dp2}
C {lab_pin.sym} 620 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l116 lab=vss}
C {nfet.sym} 600 1300 0 0 {name=MD8 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 1300 0 0 {name=l117 lab=an}
C {lab_pin.sym} 620 1330 0 1 {name=l118 lab=xd}
C {lab_pin.sym} 620 1270 0 1 {name=l119 lab=dp2}
C {lab_pin.sym} 620 1300 0 1 {name=l120 lab=vss}
C {nfet.sym} 800 1300 0 0 {name=MD9 model=nmos_lvt nfin=5}
C {lab_pin.sym} 780 1300 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 820 1270 0 1 {name=l122 lab=xd}
C {lab_pin.sym} 820 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l124 lab=vss}
C {cap.sym} 0 1450 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 0 1420 0 1 {name=l125 lab=dn1}
C {lab_pin.sym} 0 1480 0 1 {name=l126 lab=vss}
C {cap.sym} 80 1450 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 80 1420 0 1 {name=l127 lab=dn2}
C {lab_pin.sym} 80 1480 0 1 {name=l128 lab=vss}
C {cap.sym} 160 1450 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 160 1420 0 1 {name=l129 lab=dp1}
C {lab_pin.sym} 160 1480 0 1 {name=l130 lab=vss}
C {cap.sym} 240 1450 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 240 1420 0 1 {name=l131 lab=dp2}
C {lab_pin.sym} 240 1480 0 1 {name=l132 lab=vss}
C {cap.sym} 320 1450 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 320 1420 0 1 {name=l133 lab=xd}
C {lab_pin.sym} 320 1480 0 1 {name=l134 lab=vss}
T {Dummy XNOR(a, high) gives a the load that the replica puts on b} 0 1100 0 0 0.2 0.2 {}
T {keepers, 1 fin lvt: with both devices of a stack off, the node between them has only leakage, and at -40 C the core had no operating point} 0 1950 0 0 0.2 0.2 {}
T {Each keeper is on only while the device between its node and the output is off, so it never reaches x or fights a driver} 0 2200 0 0 0.2 0.2 {}
T {an1 and an2 to vdd while b or a is low, ap1 and ap2 while bn or an is low} 0 2450 0 0 0.2 0.2 {}
C {pfet.sym} 0 2550 0 0 {name=MA10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2580 0 1 {name=lk1 lab=an1}
C {lab_pin.sym} 20 2520 0 1 {name=lk2 lab=vdd}
C {lab_pin.sym} 20 2550 0 1 {name=lk3 lab=vdd}
C {lab_pin.sym} -20 2550 0 0 {name=lk4 lab=b}
C {pfet.sym} 300 2550 0 0 {name=MA11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2580 0 1 {name=lk5 lab=an2}
C {lab_pin.sym} 320 2520 0 1 {name=lk6 lab=vdd}
C {lab_pin.sym} 320 2550 0 1 {name=lk7 lab=vdd}
C {lab_pin.sym} 280 2550 0 0 {name=lk8 lab=a}
C {pfet.sym} 600 2550 0 0 {name=MA12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2520 0 1 {name=lk9 lab=vdd}
C {lab_pin.sym} 620 2580 0 1 {name=lk10 lab=ap1}
C {lab_pin.sym} 620 2550 0 1 {name=lk11 lab=vdd}
C {lab_pin.sym} 580 2550 0 0 {name=lk12 lab=bn}
C {pfet.sym} 900 2550 0 0 {name=MA13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2520 0 1 {name=lk13 lab=vdd}
C {lab_pin.sym} 920 2580 0 1 {name=lk14 lab=ap2}
C {lab_pin.sym} 920 2550 0 1 {name=lk15 lab=vdd}
C {lab_pin.sym} 880 2550 0 0 {name=lk16 lab=an}
T {the same keepers in the replica and the dummy, with the high input tied to vdd and its inverse to vss, so a and b still see equal loads} 0 2700 0 0 0.2 0.2 {}
C {pfet.sym} 0 2800 0 0 {name=MR10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2830 0 1 {name=lk17 lab=rn1}
C {lab_pin.sym} 20 2770 0 1 {name=lk18 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=lk19 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=lk20 lab=b}
C {pfet.sym} 300 2800 0 0 {name=MR11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2830 0 1 {name=lk21 lab=rn2}
C {lab_pin.sym} 320 2770 0 1 {name=lk22 lab=vdd}
C {lab_pin.sym} 320 2800 0 1 {name=lk23 lab=vdd}
C {lab_pin.sym} 280 2800 0 0 {name=lk24 lab=vdd}
C {pfet.sym} 600 2800 0 0 {name=MR12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2770 0 1 {name=lk25 lab=vdd}
C {lab_pin.sym} 620 2830 0 1 {name=lk26 lab=rp1}
C {lab_pin.sym} 620 2800 0 1 {name=lk27 lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=lk28 lab=bn}
C {pfet.sym} 900 2800 0 0 {name=MR13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 920 2770 0 1 {name=lk29 lab=vdd}
C {lab_pin.sym} 920 2830 0 1 {name=lk30 lab=rp2}
C {lab_pin.sym} 920 2800 0 1 {name=lk31 lab=vdd}
C {lab_pin.sym} 880 2800 0 0 {name=lk32 lab=vss}
C {pfet.sym} 1200 2800 0 0 {name=MD10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 2830 0 1 {name=lk33 lab=dn1}
C {lab_pin.sym} 1220 2770 0 1 {name=lk34 lab=vdd}
C {lab_pin.sym} 1220 2800 0 1 {name=lk35 lab=vdd}
C {lab_pin.sym} 1180 2800 0 0 {name=lk36 lab=vdd}
C {pfet.sym} 1500 2800 0 0 {name=MD11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 2830 0 1 {name=lk37 lab=dn2}
C {lab_pin.sym} 1520 2770 0 1 {name=lk38 lab=vdd}
C {lab_pin.sym} 1520 2800 0 1 {name=lk39 lab=vdd}
C {lab_pin.sym} 1480 2800 0 0 {name=lk40 lab=a}
C {pfet.sym} 1800 2800 0 0 {name=MD12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2770 0 1 {name=lk41 lab=vdd}
C {lab_pin.sym} 1820 2830 0 1 {name=lk42 lab=dp1}
C {lab_pin.sym} 1820 2800 0 1 {name=lk43 lab=vdd}
C {lab_pin.sym} 1780 2800 0 0 {name=lk44 lab=vss}
C {pfet.sym} 2100 2800 0 0 {name=MD13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2770 0 1 {name=lk45 lab=vdd}
C {lab_pin.sym} 2120 2830 0 1 {name=lk46 lab=dp2}
C {lab_pin.sym} 2120 2800 0 1 {name=lk47 lab=vdd}
C {lab_pin.sym} 2080 2800 0 0 {name=lk48 lab=an}
C {nfet.sym} 0 3100 0 0 {name=MIA1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 3070 0 1 {name=tia1a lab=an}
C {lab_pin.sym} -20 3100 0 0 {name=tia1b lab=a}
C {lab_pin.sym} 20 3130 0 1 {name=tia1c lab=vss}
C {lab_pin.sym} 20 3100 0 1 {name=tia1d lab=vss}
C {pfet.sym} 300 3100 0 0 {name=MIA2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 320 3070 0 1 {name=tia2a lab=vdd}
C {lab_pin.sym} 280 3100 0 0 {name=tia2b lab=a}
C {lab_pin.sym} 320 3130 0 1 {name=tia2c lab=an}
C {lab_pin.sym} 320 3100 0 1 {name=tia2d lab=vdd}
C {cap.sym} 600 3100 0 0 {name=CWI1 value=\{cwire\}}
C {lab_pin.sym} 600 3070 0 1 {name=ciaa lab=an}
C {lab_pin.sym} 600 3130 0 1 {name=ciab lab=vss}
C {nfet.sym} 1200 3100 0 0 {name=MIB1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 3070 0 1 {name=tib1a lab=bn}
C {lab_pin.sym} 1180 3100 0 0 {name=tib1b lab=b}
C {lab_pin.sym} 1220 3130 0 1 {name=tib1c lab=vss}
C {lab_pin.sym} 1220 3100 0 1 {name=tib1d lab=vss}
C {pfet.sym} 1500 3100 0 0 {name=MIB2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1520 3070 0 1 {name=tib2a lab=vdd}
C {lab_pin.sym} 1480 3100 0 0 {name=tib2b lab=b}
C {lab_pin.sym} 1520 3130 0 1 {name=tib2c lab=bn}
C {lab_pin.sym} 1520 3100 0 1 {name=tib2d lab=vdd}
C {cap.sym} 1800 3100 0 0 {name=CWI2 value=\{cwire\}}
C {lab_pin.sym} 1800 3070 0 1 {name=ciba lab=bn}
C {lab_pin.sym} 1800 3130 0 1 {name=cibb lab=vss}
T {Inverters for the both-low stacks, sized like refbuf's first stage} 0 3000 0 0 0.2 0.2 {}
