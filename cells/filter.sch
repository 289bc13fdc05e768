v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=x}
C {ipin.sym} -400 40 0 0 {name=p2 lab=xr}
C {opin.sym} -400 80 0 0 {name=p3 lab=vfilt}
C {opin.sym} -400 120 0 0 {name=p4 lab=vrep}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MF1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=f1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=MF2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=f1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=f2}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=MF3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=f2}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=f3}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=MF4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=f3}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=f4}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=MF5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=f4}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=f5}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=MF6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=f5}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=vfilt}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {cap.sym} 1200 0 0 0 {name=CF value=\{230f*cscale\}}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=vfilt}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=vss}
C {cap.sym} 0 150 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 120 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 0 180 0 1 {name=l28 lab=vss}
C {cap.sym} 80 150 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 80 120 0 1 {name=l29 lab=f2}
C {lab_pin.sym} 80 180 0 1 {name=l30 lab=vss}
C {cap.sym} 160 150 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 160 120 0 1 {name=l31 lab=f3}
C {lab_pin.sym} 160 180 0 1 {name=l32 lab=vss}
C {cap.sym} 240 150 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 240 120 0 1 {name=l33 lab=f4}
C {lab_pin.sym} 240 180 0 1 {name=l34 lab=vss}
C {cap.sym} 320 150 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 320 120 0 1 {name=l35 lab=f5}
C {lab_pin.sym} 320 180 0 1 {name=l36 lab=vss}
C {nfet.sym} 0 400 0 0 {name=MR1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l38 lab=xr}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=r1}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
C {nfet.sym} 200 400 0 0 {name=MR2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 220 370 0 1 {name=l42 lab=r1}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=r2}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=vss}
C {nfet.sym} 400 400 0 0 {name=MR3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 400 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 420 370 0 1 {name=l46 lab=r2}
C {lab_pin.sym} 420 430 0 1 {name=l47 lab=r3}
C {lab_pin.sym} 420 400 0 1 {name=l48 lab=vss}
C {nfet.sym} 600 400 0 0 {name=MR4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l50 lab=r3}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=r4}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=vss}
C {nfet.sym} 800 400 0 0 {name=MR5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 400 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 820 370 0 1 {name=l54 lab=r4}
C {lab_pin.sym} 820 430 0 1 {name=l55 lab=r5}
C {lab_pin.sym} 820 400 0 1 {name=l56 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=MR6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 370 0 1 {name=l58 lab=r5}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=vrep}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=vss}
C {cap.sym} 1200 400 0 0 {name=CR value=\{2.3p*cscale\}}
C {lab_pin.sym} 1200 370 0 1 {name=l61 lab=vrep}
C {lab_pin.sym} 1200 430 0 1 {name=l62 lab=vss}
C {cap.sym} 0 550 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 0 520 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 0 580 0 1 {name=l64 lab=vss}
C {cap.sym} 80 550 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 80 520 0 1 {name=l65 lab=r2}
C {lab_pin.sym} 80 580 0 1 {name=l66 lab=vss}
C {cap.sym} 160 550 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 160 520 0 1 {name=l67 lab=r3}
C {lab_pin.sym} 160 580 0 1 {name=l68 lab=vss}
C {cap.sym} 240 550 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 240 520 0 1 {name=l69 lab=r4}
C {lab_pin.sym} 240 580 0 1 {name=l70 lab=vss}
C {cap.sym} 320 550 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 320 520 0 1 {name=l71 lab=r5}
C {lab_pin.sym} 320 580 0 1 {name=l72 lab=vss}
T {6 single fins in series with the gate at vdd make one triode resistor of about 35 kohm} 0 -80 0 0 0.2 0.2 {}
T {230f sets the pole at 20 MHz} 1200 -80 0 0 0.2 0.2 {}
T {2.3p on the same resistor puts the replica pole at 2 MHz, so its 250 MHz ripple is 5x below the main ripple} 1200 320 0 0 0.2 0.2 {}
