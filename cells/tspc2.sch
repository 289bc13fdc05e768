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
T {keepers, 1 fin lvt: at -40 C a node whose devices are all off has only leakage, and the core had no operating point. Each keeper holds its node at the level the stage already gives it, and is off whenever a driver moves that node} 0 850 0 0 0.2 0.2 {}
T {a1 to vss while fbk is high, the level n1 has then} 0 1100 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=M12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=lk1 lab=a1}
C {lab_pin.sym} 20 1230 0 1 {name=lk2 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=lk3 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=lk4 lab=fbk}
T {n1 held low in the evaluate phase, through its own inverter and the clocked foot M6, so it never acts while M1 and M2 precharge n1} 0 1350 0 0 0.2 0.2 {}
C {nfet.sym} 0 1450 0 0 {name=M13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1420 0 1 {name=lk5 lab=n1b}
C {lab_pin.sym} 20 1480 0 1 {name=lk6 lab=vss}
C {lab_pin.sym} 20 1450 0 1 {name=lk7 lab=vss}
C {lab_pin.sym} -20 1450 0 0 {name=lk8 lab=n1}
C {pfet.sym} 300 1450 0 0 {name=M14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1480 0 1 {name=lk9 lab=n1b}
C {lab_pin.sym} 320 1420 0 1 {name=lk10 lab=vdd}
C {lab_pin.sym} 320 1450 0 1 {name=lk11 lab=vdd}
C {lab_pin.sym} 280 1450 0 0 {name=lk12 lab=n1}
C {nfet.sym} 600 1450 0 0 {name=M15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1420 0 1 {name=lk13 lab=n1}
C {lab_pin.sym} 620 1480 0 1 {name=lk14 lab=a2}
C {lab_pin.sym} 620 1450 0 1 {name=lk15 lab=vss}
C {lab_pin.sym} 580 1450 0 0 {name=lk16 lab=n1b}
T {n2 held low once it has evaluated low. At the start of evaluation n2 is still high, so M18 is off and never races fbk} 0 1600 0 0 0.2 0.2 {}
C {nfet.sym} 0 1700 0 0 {name=M16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1670 0 1 {name=lk17 lab=n2b}
C {lab_pin.sym} 20 1730 0 1 {name=lk18 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=lk19 lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=lk20 lab=n2}
C {pfet.sym} 300 1700 0 0 {name=M17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1730 0 1 {name=lk21 lab=n2b}
C {lab_pin.sym} 320 1670 0 1 {name=lk22 lab=vdd}
C {lab_pin.sym} 320 1700 0 1 {name=lk23 lab=vdd}
C {lab_pin.sym} 280 1700 0 0 {name=lk24 lab=n2}
C {nfet.sym} 600 1700 0 0 {name=M18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1670 0 1 {name=lk25 lab=n2}
C {lab_pin.sym} 620 1730 0 1 {name=lk26 lab=a2}
C {lab_pin.sym} 620 1700 0 1 {name=lk27 lab=vss}
C {lab_pin.sym} 580 1700 0 0 {name=lk28 lab=n2b}
T {n2 held high while n1 and fbk are both low. No settled state has n1 and fbk both high, so k2 always has a path} 0 1850 0 0 0.2 0.2 {}
C {pfet.sym} 0 1950 0 0 {name=M19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1980 0 1 {name=lk29 lab=k2}
C {lab_pin.sym} 20 1920 0 1 {name=lk30 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=lk31 lab=vdd}
C {lab_pin.sym} -20 1950 0 0 {name=lk32 lab=n1}
C {pfet.sym} 300 1950 0 0 {name=M20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 1980 0 1 {name=lk33 lab=n2}
C {lab_pin.sym} 320 1920 0 1 {name=lk34 lab=k2}
C {lab_pin.sym} 320 1950 0 1 {name=lk35 lab=vdd}
C {lab_pin.sym} 280 1950 0 0 {name=lk36 lab=fbk}
T {fbk held low through M9 and held high through M22 and M23 while clk is low. M24 holds k3 low when q is high, the level fbk has then} 0 2100 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=M21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=lk37 lab=fbk}
C {lab_pin.sym} 20 2230 0 1 {name=lk38 lab=a3}
C {lab_pin.sym} 20 2200 0 1 {name=lk39 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=lk40 lab=q}
C {pfet.sym} 300 2200 0 0 {name=M22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 2230 0 1 {name=lk41 lab=k3}
C {lab_pin.sym} 320 2170 0 1 {name=lk42 lab=vdd}
C {lab_pin.sym} 320 2200 0 1 {name=lk43 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=lk44 lab=q}
C {pfet.sym} 600 2200 0 0 {name=M23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2230 0 1 {name=lk45 lab=fbk}
C {lab_pin.sym} 620 2170 0 1 {name=lk46 lab=k3}
C {lab_pin.sym} 620 2200 0 1 {name=lk47 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=lk48 lab=clk}
C {nfet.sym} 900 2200 0 0 {name=M24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 920 2170 0 1 {name=lk49 lab=k3}
C {lab_pin.sym} 920 2230 0 1 {name=lk50 lab=vss}
C {lab_pin.sym} 920 2200 0 1 {name=lk51 lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=lk52 lab=q}
T {a3 to vdd while n2 is low, the level fbk has then} 0 2350 0 0 0.2 0.2 {}
C {pfet.sym} 0 2450 0 0 {name=M25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2480 0 1 {name=lk53 lab=a3}
C {lab_pin.sym} 20 2420 0 1 {name=lk54 lab=vdd}
C {lab_pin.sym} 20 2450 0 1 {name=lk55 lab=vdd}
C {lab_pin.sym} -20 2450 0 0 {name=lk56 lab=n2}
T {cwire on the keepers' nets} 0 2600 0 0 0.2 0.2 {}
C {cap.sym} 0 2750 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 0 2720 0 0 {name=lk57 lab=n1b}
C {lab_pin.sym} 0 2780 0 0 {name=lk58 lab=vss}
C {cap.sym} 100 2750 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 100 2720 0 0 {name=lk59 lab=n2b}
C {lab_pin.sym} 100 2780 0 0 {name=lk60 lab=vss}
C {cap.sym} 200 2750 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 200 2720 0 0 {name=lk61 lab=k2}
C {lab_pin.sym} 200 2780 0 0 {name=lk62 lab=vss}
C {cap.sym} 300 2750 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 300 2720 0 0 {name=lk63 lab=k3}
C {lab_pin.sym} 300 2780 0 0 {name=lk64 lab=vss}
