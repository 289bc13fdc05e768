v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {opin.sym} -300 40 0 0 {name=p2 lab=q}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=fbk}
T {stage 1, slvt 2/2/1 fins: the three stages divide an 18 GHz tap at every corner, also at 39 % duty at ss, and beyond 30 GHz at ff, 125 C} -20 -70 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=M2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=clk}
C {nfet.sym} 600 0 0 0 {name=M3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=fbk}
C {pfet.sym} 900 0 0 0 {name=M4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=clk}
T {stage 2, slvt 2 fins: precharges within the 23 ps low phase of an 18 GHz tap} 880 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M5 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=a2}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=n1}
C {nfet.sym} 1500 0 0 0 {name=M6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=clk}
C {pfet.sym} 1800 0 0 0 {name=M7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=fbk}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=n2}
T {stage 3, slvt 2 fins: fbk also drives stage 1 and the output inverter} 1780 -70 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=M8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=fbk}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=a3}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=clk}
C {nfet.sym} 0 200 0 0 {name=M9 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=a3}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=n2}
C {nfet.sym} 300 200 0 0 {name=M10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=fbk}
T {output inverter 2/3 fins: keeps the counter clock input off the dynamic node fbk} 280 130 0 0 0.2 0.2 {}
C {pfet.sym} 600 200 0 0 {name=M11 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=q}
C {lab_pin.sym} 620 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=fbk}
C {cap.sym} 0 600 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=vss}
C {cap.sym} 300 600 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 300 570 0 0 {name=l47 lab=fbk}
C {lab_pin.sym} 300 630 0 0 {name=l48 lab=vss}
C {cap.sym} 600 600 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=vss}
C {cap.sym} 900 600 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 900 570 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 900 630 0 0 {name=l52 lab=vss}
C {cap.sym} 1200 600 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=vss}
C {cap.sym} 1500 600 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1500 570 0 0 {name=l55 lab=a3}
C {lab_pin.sym} 1500 630 0 0 {name=l56 lab=vss}
T {cwire on every internal net} 0 520 0 0 0.2 0.2 {}
