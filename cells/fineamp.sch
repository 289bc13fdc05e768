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
C {pfet.sym} -300 -300 0 0 {name=M1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -280 -270 0 1 {name=l1 lab=search_n}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=search}
C {lab_pin.sym} -280 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} -300 -160 0 0 {name=M2 model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 -190 0 1 {name=l5 lab=search_n}
C {lab_pin.sym} -320 -160 0 0 {name=l6 lab=search}
C {lab_pin.sym} -280 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -160 0 1 {name=l8 lab=vss}
T {1 fin each: static level, drives two pass gates} -240 -240 0 0 0.2 0.2 {}
C {nfet.sym} -300 0 0 0 {name=M3 model=nmos_lvt nfin=2}
C {lab_pin.sym} -280 -30 0 1 {name=l9 lab=vfilt}
C {lab_pin.sym} -320 0 0 0 {name=l10 lab=search_n}
C {lab_pin.sym} -280 30 0 1 {name=l11 lab=sel}
C {lab_pin.sym} -280 0 0 1 {name=l12 lab=vss}
C {nfet.sym} -300 160 0 0 {name=M4 model=nmos_lvt nfin=2}
C {lab_pin.sym} -280 130 0 1 {name=l13 lab=vrep}
C {lab_pin.sym} -320 160 0 0 {name=l14 lab=search}
C {lab_pin.sym} -280 190 0 1 {name=l15 lab=sel}
C {lab_pin.sym} -280 160 0 1 {name=l16 lab=vss}
T {NMOS pass only: both inputs stay below 0.25 V} -240 80 0 0 0.2 0.2 {}
C {res.sym} -100 0 0 0 {name=R1 value=\{20k*rscale\}}
C {lab_pin.sym} -100 -30 0 1 {name=l17 lab=sel}
C {lab_pin.sym} -100 30 0 1 {name=l18 lab=gin}
C {cap.sym} -100 160 0 0 {name=C1 value=\{50f*cscale\}}
C {lab_pin.sym} -100 130 0 1 {name=l19 lab=gin}
C {lab_pin.sym} -100 190 0 1 {name=l20 lab=vss}
T {20k with 50f: the second loop pole, 137 MHz with the gate load} -60 80 0 0 0.2 0.2 {}
C {pfet.sym} 100 -300 0 0 {name=M5 model=pmos_rvt nfin=15}
C {lab_pin.sym} 120 -270 0 1 {name=l21 lab=na}
C {lab_pin.sym} 80 -300 0 0 {name=l22 lab=gin}
C {lab_pin.sym} 120 -330 0 1 {name=l23 lab=itail}
C {lab_pin.sym} 120 -300 0 1 {name=l24 lab=vdd}
C {pfet.sym} 100 -160 0 0 {name=M6 model=pmos_rvt nfin=15}
C {lab_pin.sym} 120 -130 0 1 {name=l25 lab=ifine}
C {lab_pin.sym} 80 -160 0 0 {name=l26 lab=gin}
C {lab_pin.sym} 120 -190 0 1 {name=l27 lab=na}
C {lab_pin.sym} 120 -160 0 1 {name=l28 lab=vdd}
C {pfet.sym} 300 -300 0 0 {name=M7 model=pmos_rvt nfin=15}
C {lab_pin.sym} 320 -270 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 280 -300 0 0 {name=l30 lab=vrep}
C {lab_pin.sym} 320 -330 0 1 {name=l31 lab=itail}
C {lab_pin.sym} 320 -300 0 1 {name=l32 lab=vdd}
C {pfet.sym} 300 -160 0 0 {name=M8 model=pmos_rvt nfin=15}
C {lab_pin.sym} 320 -130 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 280 -160 0 0 {name=l34 lab=vrep}
C {lab_pin.sym} 320 -190 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 320 -160 0 1 {name=l36 lab=vdd}
T {rvt, 2 x 15 fins: gm/Id near 24 at 4 uA a side, and itail sits 0.3 V above the gates (slvt would sit 0.1 V lower)} 160 -360 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=M9 model=nmos_slvt nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=dump}
C {lab_pin.sym} 320 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=vss}
T {1 fin slvt: holds the idle drain near the ictl level} 360 0 0 0 0.2 0.2 {}
C {pfet.sym} 600 -300 0 0 {name=M10 model=pmos_rvt nfin=3}
C {lab_pin.sym} 620 -270 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=gin}
C {lab_pin.sym} 620 -330 0 1 {name=l43 lab=itail}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=vdd}
C {pfet.sym} 600 -160 0 0 {name=M11 model=pmos_rvt nfin=3}
C {lab_pin.sym} 620 -130 0 1 {name=l45 lab=wa}
C {lab_pin.sym} 580 -160 0 0 {name=l46 lab=gin}
C {lab_pin.sym} 620 -190 0 1 {name=l47 lab=ra}
C {lab_pin.sym} 620 -160 0 1 {name=l48 lab=vdd}
C {pfet.sym} 800 -300 0 0 {name=M12 model=pmos_rvt nfin=3}
C {lab_pin.sym} 820 -270 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=vrep}
C {lab_pin.sym} 820 -330 0 1 {name=l51 lab=itail}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=vdd}
C {pfet.sym} 800 -160 0 0 {name=M13 model=pmos_rvt nfin=3}
C {lab_pin.sym} 820 -130 0 1 {name=l53 lab=wb}
C {lab_pin.sym} 780 -160 0 0 {name=l54 lab=vrep}
C {lab_pin.sym} 820 -190 0 1 {name=l55 lab=rb}
C {lab_pin.sym} 820 -160 0 1 {name=l56 lab=vdd}
T {3 fins: one fifth of the main pair} 660 -360 0 0 0.2 0.2 {}
C {cap.sym} 1000 200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 1000 170 0 1 {name=l57 lab=search_n}
C {lab_pin.sym} 1000 230 0 1 {name=l58 lab=vss}
C {cap.sym} 1100 200 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1100 170 0 1 {name=l59 lab=sel}
C {lab_pin.sym} 1100 230 0 1 {name=l60 lab=vss}
C {cap.sym} 1200 200 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1200 170 0 1 {name=l61 lab=gin}
C {lab_pin.sym} 1200 230 0 1 {name=l62 lab=vss}
C {cap.sym} 1300 200 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1300 170 0 1 {name=l63 lab=na}
C {lab_pin.sym} 1300 230 0 1 {name=l64 lab=vss}
C {cap.sym} 1400 200 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1400 170 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 1400 230 0 1 {name=l66 lab=vss}
C {cap.sym} 1500 200 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1500 170 0 1 {name=l67 lab=dump}
C {lab_pin.sym} 1500 230 0 1 {name=l68 lab=vss}
C {cap.sym} 1600 200 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 1600 170 0 1 {name=l69 lab=ra}
C {lab_pin.sym} 1600 230 0 1 {name=l70 lab=vss}
C {cap.sym} 1700 200 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1700 170 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 1700 230 0 1 {name=l72 lab=vss}
