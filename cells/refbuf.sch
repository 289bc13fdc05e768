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
C {nfet.sym} 0 60 0 0 {name=M1 model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=M2 model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
T {2/3 fins, the same first inverter as the counter output stage, so ref and fb reach the mixer with equal edges} 60 -100 0 0 0.2 0.2 {}
C {nfet.sym} 300 60 0 0 {name=M3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=out}
C {lab_pin.sym} 320 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l12 lab=vss}
C {pfet.sym} 300 -60 0 0 {name=M4 model=pmos_lvt nfin=6}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l16 lab=vdd}
T {4/6 fins, the same last inverter, drives one mixer input with its dummy (about 1.8 fF)} 360 -20 0 0 0.2 0.2 {}
C {cap.sym} 0 200 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=vss}
