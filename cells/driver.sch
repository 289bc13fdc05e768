v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=M1p model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {4/5 fins: 0.5 fF load on the dcc output} 70 -50 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=M1n model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 520 0 0 0 {name=M2p model=pmos_lvt nfin=14}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {12/14 fins: fanout 3} 590 -50 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=M2n model=nmos_lvt nfin=12}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 1040 0 0 0 {name=M3p model=pmos_lvt nfin=38}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=d3}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {32/38 fins: fanout 2.7} 1110 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=M3n model=nmos_lvt nfin=32}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=d3}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 160 0 0 {name=M4p model=pmos_lvt nfin=96}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=out}
C {lab_pin.sym} 20 130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=d3}
C {lab_pin.sym} 20 160 0 1 {name=l28 lab=vdd}
T {80/96 fins: 150 fF port load with 24 ps edges, p/n 1.2 keeps rise and fall delay within 0.3 ps} 70 110 0 0 0.2 0.2 {}
C {nfet.sym} 260 160 0 0 {name=M4n model=nmos_lvt nfin=80}
C {lab_pin.sym} 280 130 0 1 {name=l29 lab=out}
C {lab_pin.sym} 280 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 280 160 0 1 {name=l32 lab=vss}
C {cap.sym} 0 480 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 450 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 0 510 0 0 {name=l34 lab=vss}
C {cap.sym} 120 480 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 450 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 120 510 0 0 {name=l36 lab=vss}
C {cap.sym} 240 480 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 450 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 240 510 0 0 {name=l38 lab=vss}
T {wire load on every internal net} 0 400 0 0 0.2 0.2 {}
