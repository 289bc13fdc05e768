v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=chop}
C {ipin.sym} -400 120 0 0 {name=p4 lab=zero}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim0}
C {opin.sym} -400 400 0 0 {name=p11 lab=duty_hi}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {res.sym} 0 0 0 0 {name=Ra1 value=\{25k*rscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=va_mid}
T {two sections of 25k, 150 fF: 8 GHz ripple below 0.05 mV, so the sampling phase does not matter} 70 -50 0 0 0.2 0.2 {}
C {cap.sym} 260 0 0 0 {name=Ca1 value=\{150f*cscale\}}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=va_mid}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
C {res.sym} 0 -200 0 0 {name=Ra2 value=\{25k*rscale\}}
C {lab_pin.sym} 0 -230 0 0 {name=l221 lab=va_mid}
C {lab_pin.sym} 0 -170 0 0 {name=l222 lab=va}
C {cap.sym} 260 -200 0 0 {name=Ca2 value=\{150f*cscale\}}
C {lab_pin.sym} 260 -230 0 0 {name=l223 lab=va}
C {lab_pin.sym} 260 -170 0 0 {name=l224 lab=vss}
C {res.sym} 520 0 0 0 {name=Rt value=\{50k*rscale\}}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vm_mid}
T {2 x 50k: half supply with the same 25k source resistance and the same two sections, 7 uA} 590 -50 0 0 0.2 0.2 {}
C {res.sym} 780 0 0 0 {name=Rb value=\{50k*rscale\}}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=vm_mid}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
C {cap.sym} 1040 0 0 0 {name=Cm1 value=\{150f*cscale\}}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vm_mid}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=vss}
C {res.sym} 520 -200 0 0 {name=Rm2 value=\{25k*rscale\}}
C {lab_pin.sym} 520 -230 0 0 {name=l225 lab=vm_mid}
C {lab_pin.sym} 520 -170 0 0 {name=l226 lab=vm}
C {cap.sym} 1040 -200 0 0 {name=Cm2 value=\{150f*cscale\}}
C {lab_pin.sym} 1040 -230 0 0 {name=l227 lab=vm}
C {lab_pin.sym} 1040 -170 0 0 {name=l228 lab=vss}
C {pfet.sym} 1300 0 0 0 {name=Mcp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 30 0 1 {name=l11 lab=chopb}
C {lab_pin.sym} 1320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l13 lab=chop}
C {lab_pin.sym} 1320 0 0 1 {name=l14 lab=vdd}
T {2 fins: chop complement for the four output pass gates} 1370 -50 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=Mcn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=chopb}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=chop}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vss}
C {nfet.sym} 260 160 0 0 {name=Ms1n model=nmos_slvt nfin=16}
C {lab_pin.sym} 280 130 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 280 190 0 1 {name=l20 lab=va}
C {lab_pin.sym} 240 160 0 0 {name=l21 lab=g1}
C {lab_pin.sym} 280 160 0 1 {name=l22 lab=vss}
T {16-fin slvt pass gates: swap the inputs while chop = 1, and put both on vm while zero = 1. They hold the comparator gates to the averages through the decision, so their own mismatch does not set how far kickback moves each gate} 330 110 0 0 0.2 0.2 {}
C {pfet.sym} 520 160 0 0 {name=Ms1p model=pmos_slvt nfin=16}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=inp}
C {lab_pin.sym} 540 130 0 1 {name=l24 lab=va}
C {lab_pin.sym} 500 160 0 0 {name=l25 lab=g1b}
C {lab_pin.sym} 540 160 0 1 {name=l26 lab=vdd}
C {nfet.sym} 780 160 0 0 {name=Ms2n model=nmos_slvt nfin=16}
C {lab_pin.sym} 800 130 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 800 190 0 1 {name=l28 lab=vm}
C {lab_pin.sym} 760 160 0 0 {name=l29 lab=g4b}
C {lab_pin.sym} 800 160 0 1 {name=l30 lab=vss}
C {pfet.sym} 1040 160 0 0 {name=Ms2p model=pmos_slvt nfin=16}
C {lab_pin.sym} 1060 190 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 1060 130 0 1 {name=l32 lab=vm}
C {lab_pin.sym} 1020 160 0 0 {name=l33 lab=g4}
C {lab_pin.sym} 1060 160 0 1 {name=l34 lab=vdd}
C {nfet.sym} 1300 160 0 0 {name=Ms3n model=nmos_slvt nfin=16}
C {lab_pin.sym} 1320 130 0 1 {name=l35 lab=inp}
C {lab_pin.sym} 1320 190 0 1 {name=l36 lab=vm}
C {lab_pin.sym} 1280 160 0 0 {name=l37 lab=g1b}
C {lab_pin.sym} 1320 160 0 1 {name=l38 lab=vss}
C {pfet.sym} 0 320 0 0 {name=Ms3p model=pmos_slvt nfin=16}
C {lab_pin.sym} 20 350 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l40 lab=vm}
C {lab_pin.sym} -20 320 0 0 {name=l41 lab=g1}
C {lab_pin.sym} 20 320 0 1 {name=l42 lab=vdd}
C {nfet.sym} 260 320 0 0 {name=Ms4n model=nmos_slvt nfin=16}
C {lab_pin.sym} 280 290 0 1 {name=l43 lab=inn}
C {lab_pin.sym} 280 350 0 1 {name=l44 lab=va}
C {lab_pin.sym} 240 320 0 0 {name=l45 lab=g4}
C {lab_pin.sym} 280 320 0 1 {name=l46 lab=vss}
C {pfet.sym} 520 320 0 0 {name=Ms4p model=pmos_slvt nfin=16}
C {lab_pin.sym} 540 350 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 540 290 0 1 {name=l48 lab=va}
C {lab_pin.sym} 500 320 0 0 {name=l49 lab=g4b}
C {lab_pin.sym} 540 320 0 1 {name=l50 lab=vdd}
C {pfet.sym} 780 320 0 0 {name=Mr1p model=pmos_lvt nfin=3}
C {lab_pin.sym} 800 350 0 1 {name=l51 lab=refb}
C {lab_pin.sym} 800 290 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 760 320 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 800 320 0 1 {name=l54 lab=vdd}
T {2/3 then 6/8 fins: sharp comparator clock from the slow ref edge} 850 270 0 0 0.2 0.2 {}
C {nfet.sym} 1040 320 0 0 {name=Mr1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 290 0 1 {name=l55 lab=refb}
C {lab_pin.sym} 1060 350 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 1060 320 0 1 {name=l58 lab=vss}
C {pfet.sym} 1300 320 0 0 {name=Mr2p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1320 350 0 1 {name=l59 lab=ck}
C {lab_pin.sym} 1320 290 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1280 320 0 0 {name=l61 lab=refb}
C {lab_pin.sym} 1320 320 0 1 {name=l62 lab=vdd}
C {nfet.sym} 0 480 0 0 {name=Mr2n model=nmos_lvt nfin=6}
C {lab_pin.sym} 20 450 0 1 {name=l63 lab=ck}
C {lab_pin.sym} 20 510 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l65 lab=refb}
C {lab_pin.sym} 20 480 0 1 {name=l66 lab=vss}
C {nfet.sym} 260 480 0 0 {name=Mt model=nmos_lvt nfin=16}
C {lab_pin.sym} 280 450 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 280 510 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 240 480 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 280 480 0 1 {name=l70 lab=vss}
T {16 fins: tail, on while ref is high} 330 430 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=M1 model=nmos_slvt nfin=256}
C {lab_pin.sym} 540 450 0 1 {name=l71 lab=p1}
C {lab_pin.sym} 540 510 0 1 {name=l72 lab=tail}
C {lab_pin.sym} 500 480 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 540 480 0 1 {name=l74 lab=vss}
T {256 fins slvt: 0.6 mV sigma each, the largest share of the offset; works at a 0.33 V common mode} 590 430 0 0 0.2 0.2 {}
C {nfet.sym} 780 480 0 0 {name=M2 model=nmos_slvt nfin=256}
C {lab_pin.sym} 800 450 0 1 {name=l75 lab=p2}
C {lab_pin.sym} 800 510 0 1 {name=l76 lab=tail}
C {lab_pin.sym} 760 480 0 0 {name=l77 lab=inn}
C {lab_pin.sym} 800 480 0 1 {name=l78 lab=vss}
C {nfet.sym} 1040 480 0 0 {name=M3 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1060 450 0 1 {name=l79 lab=outa}
C {lab_pin.sym} 1060 510 0 1 {name=l80 lab=p1}
C {lab_pin.sym} 1020 480 0 0 {name=l81 lab=outb}
C {lab_pin.sym} 1060 480 0 1 {name=l82 lab=vss}
T {64 fins: 1.25 mV sigma, reaching the input at 0.35 of its value} 1110 430 0 0 0.2 0.2 {}
C {nfet.sym} 1300 480 0 0 {name=M4 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1320 450 0 1 {name=l83 lab=outb}
C {lab_pin.sym} 1320 510 0 1 {name=l84 lab=p2}
C {lab_pin.sym} 1280 480 0 0 {name=l85 lab=outa}
C {lab_pin.sym} 1320 480 0 1 {name=l86 lab=vss}
T {64 fins: cross-coupled loads, 1.25 mV sigma, reaching the input at 0.15 of its value} 70 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=M5 model=pmos_lvt nfin=64}
C {lab_pin.sym} 20 670 0 1 {name=l87 lab=outa}
C {lab_pin.sym} 20 610 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 20 640 0 1 {name=l90 lab=vdd}
C {pfet.sym} 260 640 0 0 {name=M6 model=pmos_lvt nfin=64}
C {lab_pin.sym} 280 670 0 1 {name=l91 lab=outb}
C {lab_pin.sym} 280 610 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 240 640 0 0 {name=l93 lab=outa}
C {lab_pin.sym} 280 640 0 1 {name=l94 lab=vdd}
C {pfet.sym} 520 640 0 0 {name=M7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 540 670 0 1 {name=l95 lab=outa}
C {lab_pin.sym} 540 610 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 500 640 0 0 {name=l97 lab=ck}
C {lab_pin.sym} 540 640 0 1 {name=l98 lab=vdd}
T {4 fins: precharge the larger latch while ref is low} 590 590 0 0 0.2 0.2 {}
C {pfet.sym} 780 640 0 0 {name=M8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 800 670 0 1 {name=l99 lab=outb}
C {lab_pin.sym} 800 610 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 760 640 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 800 640 0 1 {name=l102 lab=vdd}
C {pfet.sym} 1040 640 0 0 {name=M9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1060 670 0 1 {name=l103 lab=p1}
C {lab_pin.sym} 1060 610 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l105 lab=ck}
C {lab_pin.sym} 1060 640 0 1 {name=l106 lab=vdd}
C {pfet.sym} 1300 640 0 0 {name=M10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 670 0 1 {name=l107 lab=p2}
C {lab_pin.sym} 1320 610 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1280 640 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 1320 640 0 1 {name=l110 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=Mkap model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l111 lab=seta}
C {lab_pin.sym} 20 770 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l113 lab=outa}
C {lab_pin.sym} 20 800 0 1 {name=l114 lab=vdd}
T {1 fin: equal loads on outa and outb, because a latch hung on them loads the two sides by its state and adds hysteresis} 70 750 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=Mkan model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 770 0 1 {name=l115 lab=seta}
C {lab_pin.sym} 280 830 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l117 lab=outa}
C {lab_pin.sym} 280 800 0 1 {name=l118 lab=vss}
C {pfet.sym} 520 800 0 0 {name=Mkbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 830 0 1 {name=l119 lab=setb}
C {lab_pin.sym} 540 770 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l121 lab=outb}
C {lab_pin.sym} 540 800 0 1 {name=l122 lab=vdd}
C {nfet.sym} 780 800 0 0 {name=Mkbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 770 0 1 {name=l123 lab=setb}
C {lab_pin.sym} 800 830 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l125 lab=outb}
C {lab_pin.sym} 800 800 0 1 {name=l126 lab=vss}
C {pfet.sym} 1040 800 0 0 {name=Mqpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 830 0 1 {name=l127 lab=qs}
C {lab_pin.sym} 1060 770 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l129 lab=setb}
C {lab_pin.sym} 1060 800 0 1 {name=l130 lab=vdd}
T {NOR latch, holds duty_hi for the reference cycle} 1110 750 0 0 0.2 0.2 {}
C {pfet.sym} 1300 800 0 0 {name=Mqpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 830 0 1 {name=l131 lab=q}
C {lab_pin.sym} 1320 770 0 1 {name=l132 lab=qs}
C {lab_pin.sym} 1280 800 0 0 {name=l133 lab=qb}
C {lab_pin.sym} 1320 800 0 1 {name=l134 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=Mqna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l135 lab=q}
C {lab_pin.sym} 20 990 0 1 {name=l136 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l137 lab=setb}
C {lab_pin.sym} 20 960 0 1 {name=l138 lab=vss}
C {nfet.sym} 260 960 0 0 {name=Mqnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 930 0 1 {name=l139 lab=q}
C {lab_pin.sym} 280 990 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 240 960 0 0 {name=l141 lab=qb}
C {lab_pin.sym} 280 960 0 1 {name=l142 lab=vss}
C {pfet.sym} 520 960 0 0 {name=Mqbpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 990 0 1 {name=l143 lab=qbs}
C {lab_pin.sym} 540 930 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 500 960 0 0 {name=l145 lab=seta}
C {lab_pin.sym} 540 960 0 1 {name=l146 lab=vdd}
C {pfet.sym} 780 960 0 0 {name=Mqbpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 800 990 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 800 930 0 1 {name=l148 lab=qbs}
C {lab_pin.sym} 760 960 0 0 {name=l149 lab=q}
C {lab_pin.sym} 800 960 0 1 {name=l150 lab=vdd}
C {nfet.sym} 1040 960 0 0 {name=Mqbna model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 930 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 1060 990 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1020 960 0 0 {name=l153 lab=seta}
C {lab_pin.sym} 1060 960 0 1 {name=l154 lab=vss}
C {nfet.sym} 1300 960 0 0 {name=Mqbnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1320 930 0 1 {name=l155 lab=qb}
C {lab_pin.sym} 1320 990 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1280 960 0 0 {name=l157 lab=q}
C {lab_pin.sym} 1320 960 0 1 {name=l158 lab=vss}
C {nfet.sym} 0 1120 0 0 {name=Mo1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1090 0 1 {name=l159 lab=sel}
C {lab_pin.sym} 20 1150 0 1 {name=l160 lab=qb}
C {lab_pin.sym} -20 1120 0 0 {name=l161 lab=chopb}
C {lab_pin.sym} 20 1120 0 1 {name=l162 lab=vss}
T {2-fin pass gates: undo the swap at the output} 70 1070 0 0 0.2 0.2 {}
C {pfet.sym} 260 1120 0 0 {name=Mo1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 1150 0 1 {name=l163 lab=sel}
C {lab_pin.sym} 280 1090 0 1 {name=l164 lab=qb}
C {lab_pin.sym} 240 1120 0 0 {name=l165 lab=chop}
C {lab_pin.sym} 280 1120 0 1 {name=l166 lab=vdd}
C {nfet.sym} 520 1120 0 0 {name=Mo2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 1090 0 1 {name=l167 lab=sel}
C {lab_pin.sym} 540 1150 0 1 {name=l168 lab=q}
C {lab_pin.sym} 500 1120 0 0 {name=l169 lab=chop}
C {lab_pin.sym} 540 1120 0 1 {name=l170 lab=vss}
C {pfet.sym} 780 1120 0 0 {name=Mo2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 800 1150 0 1 {name=l171 lab=sel}
C {lab_pin.sym} 800 1090 0 1 {name=l172 lab=q}
C {lab_pin.sym} 760 1120 0 0 {name=l173 lab=chopb}
C {lab_pin.sym} 800 1120 0 1 {name=l174 lab=vdd}
C {pfet.sym} 1040 1120 0 0 {name=Mop model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 1150 0 1 {name=l175 lab=duty_hi}
C {lab_pin.sym} 1060 1090 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1020 1120 0 0 {name=l177 lab=sel}
C {lab_pin.sym} 1060 1120 0 1 {name=l178 lab=vdd}
T {2/3 fins: static output} 1110 1070 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1120 0 0 {name=Mon model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 1090 0 1 {name=l179 lab=duty_hi}
C {lab_pin.sym} 1320 1150 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1280 1120 0 0 {name=l181 lab=sel}
C {lab_pin.sym} 1320 1120 0 1 {name=l182 lab=vss}
C {cap.sym} 0 1600 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l183 lab=va}
C {lab_pin.sym} 0 1630 0 0 {name=l184 lab=vss}
C {cap.sym} 120 1600 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 1570 0 0 {name=l185 lab=vm}
C {lab_pin.sym} 120 1630 0 0 {name=l186 lab=vss}
C {cap.sym} 240 1600 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 1570 0 0 {name=l187 lab=chopb}
C {lab_pin.sym} 240 1630 0 0 {name=l188 lab=vss}
C {cap.sym} 360 1600 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 1570 0 0 {name=l189 lab=inp}
C {lab_pin.sym} 360 1630 0 0 {name=l190 lab=vss}
C {cap.sym} 480 1600 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 1570 0 0 {name=l191 lab=inn}
C {lab_pin.sym} 480 1630 0 0 {name=l192 lab=vss}
C {cap.sym} 600 1600 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 1570 0 0 {name=l193 lab=refb}
C {lab_pin.sym} 600 1630 0 0 {name=l194 lab=vss}
C {cap.sym} 720 1600 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 1570 0 0 {name=l195 lab=ck}
C {lab_pin.sym} 720 1630 0 0 {name=l196 lab=vss}
C {cap.sym} 840 1600 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 1570 0 0 {name=l197 lab=tail}
C {lab_pin.sym} 840 1630 0 0 {name=l198 lab=vss}
C {cap.sym} 960 1600 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 960 1570 0 0 {name=l199 lab=p1}
C {lab_pin.sym} 960 1630 0 0 {name=l200 lab=vss}
C {cap.sym} 1080 1600 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1080 1570 0 0 {name=l201 lab=p2}
C {lab_pin.sym} 1080 1630 0 0 {name=l202 lab=vss}
C {cap.sym} 1200 1600 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1200 1570 0 0 {name=l203 lab=outa}
C {lab_pin.sym} 1200 1630 0 0 {name=l204 lab=vss}
C {cap.sym} 1320 1600 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1320 1570 0 0 {name=l205 lab=outb}
C {lab_pin.sym} 1320 1630 0 0 {name=l206 lab=vss}
C {cap.sym} 0 1720 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 0 1690 0 0 {name=l207 lab=seta}
C {lab_pin.sym} 0 1750 0 0 {name=l208 lab=vss}
C {cap.sym} 120 1720 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 120 1690 0 0 {name=l209 lab=setb}
C {lab_pin.sym} 120 1750 0 0 {name=l210 lab=vss}
C {cap.sym} 240 1720 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 240 1690 0 0 {name=l211 lab=qs}
C {lab_pin.sym} 240 1750 0 0 {name=l212 lab=vss}
C {cap.sym} 360 1720 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 360 1690 0 0 {name=l213 lab=q}
C {lab_pin.sym} 360 1750 0 0 {name=l214 lab=vss}
C {cap.sym} 480 1720 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 480 1690 0 0 {name=l215 lab=qb}
C {lab_pin.sym} 480 1750 0 0 {name=l216 lab=vss}
C {cap.sym} 600 1720 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 600 1690 0 0 {name=l217 lab=qbs}
C {lab_pin.sym} 600 1750 0 0 {name=l218 lab=vss}
C {cap.sym} 720 1720 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 720 1690 0 0 {name=l219 lab=sel}
C {lab_pin.sym} 720 1750 0 0 {name=l220 lab=vss}
C {cap.sym} 840 1720 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 840 1690 0 0 {name=l229 lab=va_mid}
C {lab_pin.sym} 840 1750 0 0 {name=l230 lab=vss}
C {cap.sym} 960 1720 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 960 1690 0 0 {name=l231 lab=vm_mid}
C {lab_pin.sym} 960 1750 0 0 {name=l232 lab=vss}
T {wire load on every internal net} 0 1520 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=Mkt model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 1470 0 1 {name=l233 lab=tail}
C {lab_pin.sym} 1060 1410 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1020 1440 0 0 {name=l235 lab=ck}
C {lab_pin.sym} 1060 1440 0 1 {name=l236 lab=vdd}
T {1 fin: holds tail at vdd while ck is low and Mt is off. p1 and p2 are precharged to vdd then, so the pair carries no current, and tail has a DC path at -40 C} 1110 1390 0 0 0.2 0.2 {}
T {2 fins each: input switch gates (g1 = chop nor zero, g4b = chop nand not zero), which change only between decisions} 0 1840 0 0 0.2 0.2 {}
C {pfet.sym} 0 1900 0 0 {name=Mzp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1930 0 1 {name=l1001 lab=zb}
C {lab_pin.sym} 20 1870 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l1003 lab=zero}
C {lab_pin.sym} 20 1900 0 1 {name=l1004 lab=vdd}
C {nfet.sym} 260 1900 0 0 {name=Mzn model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1870 0 1 {name=l1005 lab=zb}
C {lab_pin.sym} 280 1930 0 1 {name=l1006 lab=vss}
C {lab_pin.sym} 240 1900 0 0 {name=l1007 lab=zero}
C {lab_pin.sym} 280 1900 0 1 {name=l1008 lab=vss}
C {pfet.sym} 520 1900 0 0 {name=Mg1pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 1930 0 1 {name=l1009 lab=g1s}
C {lab_pin.sym} 540 1870 0 1 {name=l1010 lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l1011 lab=chop}
C {lab_pin.sym} 540 1900 0 1 {name=l1012 lab=vdd}
C {pfet.sym} 780 1900 0 0 {name=Mg1pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 800 1930 0 1 {name=l1013 lab=g1}
C {lab_pin.sym} 800 1870 0 1 {name=l1014 lab=g1s}
C {lab_pin.sym} 760 1900 0 0 {name=l1015 lab=zero}
C {lab_pin.sym} 800 1900 0 1 {name=l1016 lab=vdd}
C {nfet.sym} 1040 1900 0 0 {name=Mg1na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 1870 0 1 {name=l1017 lab=g1}
C {lab_pin.sym} 1060 1930 0 1 {name=l1018 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l1019 lab=chop}
C {lab_pin.sym} 1060 1900 0 1 {name=l1020 lab=vss}
C {nfet.sym} 1300 1900 0 0 {name=Mg1nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 1870 0 1 {name=l1021 lab=g1}
C {lab_pin.sym} 1320 1930 0 1 {name=l1022 lab=vss}
C {lab_pin.sym} 1280 1900 0 0 {name=l1023 lab=zero}
C {lab_pin.sym} 1320 1900 0 1 {name=l1024 lab=vss}
C {pfet.sym} 0 2060 0 0 {name=Mg1ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2090 0 1 {name=l1025 lab=g1b}
C {lab_pin.sym} 20 2030 0 1 {name=l1026 lab=vdd}
C {lab_pin.sym} -20 2060 0 0 {name=l1027 lab=g1}
C {lab_pin.sym} 20 2060 0 1 {name=l1028 lab=vdd}
C {nfet.sym} 260 2060 0 0 {name=Mg1in model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 2030 0 1 {name=l1029 lab=g1b}
C {lab_pin.sym} 280 2090 0 1 {name=l1030 lab=vss}
C {lab_pin.sym} 240 2060 0 0 {name=l1031 lab=g1}
C {lab_pin.sym} 280 2060 0 1 {name=l1032 lab=vss}
C {pfet.sym} 520 2060 0 0 {name=Mg4pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 2090 0 1 {name=l1033 lab=g4b}
C {lab_pin.sym} 540 2030 0 1 {name=l1034 lab=vdd}
C {lab_pin.sym} 500 2060 0 0 {name=l1035 lab=chop}
C {lab_pin.sym} 540 2060 0 1 {name=l1036 lab=vdd}
C {pfet.sym} 780 2060 0 0 {name=Mg4pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 800 2090 0 1 {name=l1037 lab=g4b}
C {lab_pin.sym} 800 2030 0 1 {name=l1038 lab=vdd}
C {lab_pin.sym} 760 2060 0 0 {name=l1039 lab=zb}
C {lab_pin.sym} 800 2060 0 1 {name=l1040 lab=vdd}
C {nfet.sym} 1040 2060 0 0 {name=Mg4na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2030 0 1 {name=l1041 lab=g4b}
C {lab_pin.sym} 1060 2090 0 1 {name=l1042 lab=g4s}
C {lab_pin.sym} 1020 2060 0 0 {name=l1043 lab=chop}
C {lab_pin.sym} 1060 2060 0 1 {name=l1044 lab=vss}
C {nfet.sym} 1300 2060 0 0 {name=Mg4nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 2030 0 1 {name=l1045 lab=g4s}
C {lab_pin.sym} 1320 2090 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 1280 2060 0 0 {name=l1047 lab=zb}
C {lab_pin.sym} 1320 2060 0 1 {name=l1048 lab=vss}
C {pfet.sym} 0 2220 0 0 {name=Mg4ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2250 0 1 {name=l1049 lab=g4}
C {lab_pin.sym} 20 2190 0 1 {name=l1050 lab=vdd}
C {lab_pin.sym} -20 2220 0 0 {name=l1051 lab=g4b}
C {lab_pin.sym} 20 2220 0 1 {name=l1052 lab=vdd}
C {nfet.sym} 260 2220 0 0 {name=Mg4in model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 2190 0 1 {name=l1053 lab=g4}
C {lab_pin.sym} 280 2250 0 1 {name=l1054 lab=vss}
C {lab_pin.sym} 240 2220 0 0 {name=l1055 lab=g4b}
C {lab_pin.sym} 280 2220 0 1 {name=l1056 lab=vss}
T {trim bit to tb (p1 side) and tt (p2 side), each inverter with as many fins as its varactor. A weaker one lets the channel follow p1 and shrinks that bit, which made code 32 read 4.5 mV below code 31} 0 2440 0 0 0.2 0.2 {}
C {pfet.sym} 0 2500 0 0 {name=Mtbp0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2530 0 1 {name=l1057 lab=tb0}
C {lab_pin.sym} 20 2470 0 1 {name=l1058 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l1059 lab=trim0}
C {lab_pin.sym} 20 2500 0 1 {name=l1060 lab=vdd}
C {nfet.sym} 0 2660 0 0 {name=Mtbn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2630 0 1 {name=l1061 lab=tb0}
C {lab_pin.sym} 20 2690 0 1 {name=l1062 lab=vss}
C {lab_pin.sym} -20 2660 0 0 {name=l1063 lab=trim0}
C {lab_pin.sym} 20 2660 0 1 {name=l1064 lab=vss}
C {pfet.sym} 0 2820 0 0 {name=Mttp0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2850 0 1 {name=l1065 lab=tt0}
C {lab_pin.sym} 20 2790 0 1 {name=l1066 lab=vdd}
C {lab_pin.sym} -20 2820 0 0 {name=l1067 lab=tb0}
C {lab_pin.sym} 20 2820 0 1 {name=l1068 lab=vdd}
C {nfet.sym} 0 2980 0 0 {name=Mttn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2950 0 1 {name=l1069 lab=tt0}
C {lab_pin.sym} 20 3010 0 1 {name=l1070 lab=vss}
C {lab_pin.sym} -20 2980 0 0 {name=l1071 lab=tb0}
C {lab_pin.sym} 20 2980 0 1 {name=l1072 lab=vss}
C {pfet.sym} 260 2500 0 0 {name=Mtbp1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 2530 0 1 {name=l1073 lab=tb1}
C {lab_pin.sym} 280 2470 0 1 {name=l1074 lab=vdd}
C {lab_pin.sym} 240 2500 0 0 {name=l1075 lab=trim1}
C {lab_pin.sym} 280 2500 0 1 {name=l1076 lab=vdd}
C {nfet.sym} 260 2660 0 0 {name=Mtbn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 2630 0 1 {name=l1077 lab=tb1}
C {lab_pin.sym} 280 2690 0 1 {name=l1078 lab=vss}
C {lab_pin.sym} 240 2660 0 0 {name=l1079 lab=trim1}
C {lab_pin.sym} 280 2660 0 1 {name=l1080 lab=vss}
C {pfet.sym} 260 2820 0 0 {name=Mttp1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 2850 0 1 {name=l1081 lab=tt1}
C {lab_pin.sym} 280 2790 0 1 {name=l1082 lab=vdd}
C {lab_pin.sym} 240 2820 0 0 {name=l1083 lab=tb1}
C {lab_pin.sym} 280 2820 0 1 {name=l1084 lab=vdd}
C {nfet.sym} 260 2980 0 0 {name=Mttn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 2950 0 1 {name=l1085 lab=tt1}
C {lab_pin.sym} 280 3010 0 1 {name=l1086 lab=vss}
C {lab_pin.sym} 240 2980 0 0 {name=l1087 lab=tb1}
C {lab_pin.sym} 280 2980 0 1 {name=l1088 lab=vss}
C {pfet.sym} 520 2500 0 0 {name=Mtbp2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 540 2530 0 1 {name=l1089 lab=tb2}
C {lab_pin.sym} 540 2470 0 1 {name=l1090 lab=vdd}
C {lab_pin.sym} 500 2500 0 0 {name=l1091 lab=trim2}
C {lab_pin.sym} 540 2500 0 1 {name=l1092 lab=vdd}
C {nfet.sym} 520 2660 0 0 {name=Mtbn2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 2630 0 1 {name=l1093 lab=tb2}
C {lab_pin.sym} 540 2690 0 1 {name=l1094 lab=vss}
C {lab_pin.sym} 500 2660 0 0 {name=l1095 lab=trim2}
C {lab_pin.sym} 540 2660 0 1 {name=l1096 lab=vss}
C {pfet.sym} 520 2820 0 0 {name=Mttp2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 540 2850 0 1 {name=l1097 lab=tt2}
C {lab_pin.sym} 540 2790 0 1 {name=l1098 lab=vdd}
C {lab_pin.sym} 500 2820 0 0 {name=l1099 lab=tb2}
C {lab_pin.sym} 540 2820 0 1 {name=l1100 lab=vdd}
C {nfet.sym} 520 2980 0 0 {name=Mttn2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 2950 0 1 {name=l1101 lab=tt2}
C {lab_pin.sym} 540 3010 0 1 {name=l1102 lab=vss}
C {lab_pin.sym} 500 2980 0 0 {name=l1103 lab=tb2}
C {lab_pin.sym} 540 2980 0 1 {name=l1104 lab=vss}
C {pfet.sym} 780 2500 0 0 {name=Mtbp3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 800 2530 0 1 {name=l1105 lab=tb3}
C {lab_pin.sym} 800 2470 0 1 {name=l1106 lab=vdd}
C {lab_pin.sym} 760 2500 0 0 {name=l1107 lab=trim3}
C {lab_pin.sym} 800 2500 0 1 {name=l1108 lab=vdd}
C {nfet.sym} 780 2660 0 0 {name=Mtbn3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 800 2630 0 1 {name=l1109 lab=tb3}
C {lab_pin.sym} 800 2690 0 1 {name=l1110 lab=vss}
C {lab_pin.sym} 760 2660 0 0 {name=l1111 lab=trim3}
C {lab_pin.sym} 800 2660 0 1 {name=l1112 lab=vss}
C {pfet.sym} 780 2820 0 0 {name=Mttp3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 800 2850 0 1 {name=l1113 lab=tt3}
C {lab_pin.sym} 800 2790 0 1 {name=l1114 lab=vdd}
C {lab_pin.sym} 760 2820 0 0 {name=l1115 lab=tb3}
C {lab_pin.sym} 800 2820 0 1 {name=l1116 lab=vdd}
C {nfet.sym} 780 2980 0 0 {name=Mttn3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 800 2950 0 1 {name=l1117 lab=tt3}
C {lab_pin.sym} 800 3010 0 1 {name=l1118 lab=vss}
C {lab_pin.sym} 760 2980 0 0 {name=l1119 lab=tb3}
C {lab_pin.sym} 800 2980 0 1 {name=l1120 lab=vss}
C {pfet.sym} 1040 2500 0 0 {name=Mtbp4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 2530 0 1 {name=l1121 lab=tb4}
C {lab_pin.sym} 1060 2470 0 1 {name=l1122 lab=vdd}
C {lab_pin.sym} 1020 2500 0 0 {name=l1123 lab=trim4}
C {lab_pin.sym} 1060 2500 0 1 {name=l1124 lab=vdd}
C {nfet.sym} 1040 2660 0 0 {name=Mtbn4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 2630 0 1 {name=l1125 lab=tb4}
C {lab_pin.sym} 1060 2690 0 1 {name=l1126 lab=vss}
C {lab_pin.sym} 1020 2660 0 0 {name=l1127 lab=trim4}
C {lab_pin.sym} 1060 2660 0 1 {name=l1128 lab=vss}
C {pfet.sym} 1040 2820 0 0 {name=Mttp4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 2850 0 1 {name=l1129 lab=tt4}
C {lab_pin.sym} 1060 2790 0 1 {name=l1130 lab=vdd}
C {lab_pin.sym} 1020 2820 0 0 {name=l1131 lab=tb4}
C {lab_pin.sym} 1060 2820 0 1 {name=l1132 lab=vdd}
C {nfet.sym} 1040 2980 0 0 {name=Mttn4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 2950 0 1 {name=l1133 lab=tt4}
C {lab_pin.sym} 1060 3010 0 1 {name=l1134 lab=vss}
C {lab_pin.sym} 1020 2980 0 0 {name=l1135 lab=tb4}
C {lab_pin.sym} 1060 2980 0 1 {name=l1136 lab=vss}
C {pfet.sym} 1300 2500 0 0 {name=Mtbp5 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1320 2530 0 1 {name=l1137 lab=tb5}
C {lab_pin.sym} 1320 2470 0 1 {name=l1138 lab=vdd}
C {lab_pin.sym} 1280 2500 0 0 {name=l1139 lab=trim5}
C {lab_pin.sym} 1320 2500 0 1 {name=l1140 lab=vdd}
C {nfet.sym} 1300 2660 0 0 {name=Mtbn5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1320 2630 0 1 {name=l1141 lab=tb5}
C {lab_pin.sym} 1320 2690 0 1 {name=l1142 lab=vss}
C {lab_pin.sym} 1280 2660 0 0 {name=l1143 lab=trim5}
C {lab_pin.sym} 1320 2660 0 1 {name=l1144 lab=vss}
C {pfet.sym} 1300 2820 0 0 {name=Mttp5 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1320 2850 0 1 {name=l1145 lab=tt5}
C {lab_pin.sym} 1320 2790 0 1 {name=l1146 lab=vdd}
C {lab_pin.sym} 1280 2820 0 0 {name=l1147 lab=tb5}
C {lab_pin.sym} 1320 2820 0 1 {name=l1148 lab=vdd}
C {nfet.sym} 1300 2980 0 0 {name=Mttn5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1320 2950 0 1 {name=l1149 lab=tt5}
C {lab_pin.sym} 1320 3010 0 1 {name=l1150 lab=vss}
C {lab_pin.sym} 1280 2980 0 0 {name=l1151 lab=tb5}
C {lab_pin.sym} 1320 2980 0 1 {name=l1152 lab=vss}
T {varactors of 1 fin a code unit, gate on p1 or p2 and channel on tb or tt: a low tb or tt inverts the channel and slows that side. Code c loads p1 with c units and p2 with 63 - c, so the total load holds and the step stays even (0.39 mV a code and 12 mV either way at tt)} 0 3240 0 0 0.2 0.2 {}
C {nfet.sym} 0 3300 0 0 {name=Mva0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3270 0 1 {name=l1153 lab=tb0}
C {lab_pin.sym} 20 3330 0 1 {name=l1154 lab=tb0}
C {lab_pin.sym} -20 3300 0 0 {name=l1155 lab=p1}
C {lab_pin.sym} 20 3300 0 1 {name=l1156 lab=vss}
C {nfet.sym} 0 3460 0 0 {name=Mvb0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3430 0 1 {name=l1157 lab=tt0}
C {lab_pin.sym} 20 3490 0 1 {name=l1158 lab=tt0}
C {lab_pin.sym} -20 3460 0 0 {name=l1159 lab=p2}
C {lab_pin.sym} 20 3460 0 1 {name=l1160 lab=vss}
C {nfet.sym} 260 3300 0 0 {name=Mva1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 3270 0 1 {name=l1161 lab=tb1}
C {lab_pin.sym} 280 3330 0 1 {name=l1162 lab=tb1}
C {lab_pin.sym} 240 3300 0 0 {name=l1163 lab=p1}
C {lab_pin.sym} 280 3300 0 1 {name=l1164 lab=vss}
C {nfet.sym} 260 3460 0 0 {name=Mvb1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 3430 0 1 {name=l1165 lab=tt1}
C {lab_pin.sym} 280 3490 0 1 {name=l1166 lab=tt1}
C {lab_pin.sym} 240 3460 0 0 {name=l1167 lab=p2}
C {lab_pin.sym} 280 3460 0 1 {name=l1168 lab=vss}
C {nfet.sym} 520 3300 0 0 {name=Mva2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 3270 0 1 {name=l1169 lab=tb2}
C {lab_pin.sym} 540 3330 0 1 {name=l1170 lab=tb2}
C {lab_pin.sym} 500 3300 0 0 {name=l1171 lab=p1}
C {lab_pin.sym} 540 3300 0 1 {name=l1172 lab=vss}
C {nfet.sym} 520 3460 0 0 {name=Mvb2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 3430 0 1 {name=l1173 lab=tt2}
C {lab_pin.sym} 540 3490 0 1 {name=l1174 lab=tt2}
C {lab_pin.sym} 500 3460 0 0 {name=l1175 lab=p2}
C {lab_pin.sym} 540 3460 0 1 {name=l1176 lab=vss}
C {nfet.sym} 780 3300 0 0 {name=Mva3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 800 3270 0 1 {name=l1177 lab=tb3}
C {lab_pin.sym} 800 3330 0 1 {name=l1178 lab=tb3}
C {lab_pin.sym} 760 3300 0 0 {name=l1179 lab=p1}
C {lab_pin.sym} 800 3300 0 1 {name=l1180 lab=vss}
C {nfet.sym} 780 3460 0 0 {name=Mvb3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 800 3430 0 1 {name=l1181 lab=tt3}
C {lab_pin.sym} 800 3490 0 1 {name=l1182 lab=tt3}
C {lab_pin.sym} 760 3460 0 0 {name=l1183 lab=p2}
C {lab_pin.sym} 800 3460 0 1 {name=l1184 lab=vss}
C {nfet.sym} 1040 3300 0 0 {name=Mva4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 3270 0 1 {name=l1185 lab=tb4}
C {lab_pin.sym} 1060 3330 0 1 {name=l1186 lab=tb4}
C {lab_pin.sym} 1020 3300 0 0 {name=l1187 lab=p1}
C {lab_pin.sym} 1060 3300 0 1 {name=l1188 lab=vss}
C {nfet.sym} 1040 3460 0 0 {name=Mvb4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 3430 0 1 {name=l1189 lab=tt4}
C {lab_pin.sym} 1060 3490 0 1 {name=l1190 lab=tt4}
C {lab_pin.sym} 1020 3460 0 0 {name=l1191 lab=p2}
C {lab_pin.sym} 1060 3460 0 1 {name=l1192 lab=vss}
C {nfet.sym} 1300 3300 0 0 {name=Mva5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1320 3270 0 1 {name=l1193 lab=tb5}
C {lab_pin.sym} 1320 3330 0 1 {name=l1194 lab=tb5}
C {lab_pin.sym} 1280 3300 0 0 {name=l1195 lab=p1}
C {lab_pin.sym} 1320 3300 0 1 {name=l1196 lab=vss}
C {nfet.sym} 1300 3460 0 0 {name=Mvb5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1320 3430 0 1 {name=l1197 lab=tt5}
C {lab_pin.sym} 1320 3490 0 1 {name=l1198 lab=tt5}
C {lab_pin.sym} 1280 3460 0 0 {name=l1199 lab=p2}
C {lab_pin.sym} 1320 3460 0 1 {name=l1200 lab=vss}
C {cap.sym} 0 3800 0 0 {name=Cw30 value=\{cwire\}}
C {lab_pin.sym} 0 3770 0 0 {name=l1201 lab=zb}
C {lab_pin.sym} 0 3830 0 0 {name=l1202 lab=vss}
C {cap.sym} 120 3800 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 120 3770 0 0 {name=l1203 lab=g1}
C {lab_pin.sym} 120 3830 0 0 {name=l1204 lab=vss}
C {cap.sym} 240 3800 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 240 3770 0 0 {name=l1205 lab=g1s}
C {lab_pin.sym} 240 3830 0 0 {name=l1206 lab=vss}
C {cap.sym} 360 3800 0 0 {name=Cw33 value=\{cwire\}}
C {lab_pin.sym} 360 3770 0 0 {name=l1207 lab=g1b}
C {lab_pin.sym} 360 3830 0 0 {name=l1208 lab=vss}
C {cap.sym} 480 3800 0 0 {name=Cw34 value=\{cwire\}}
C {lab_pin.sym} 480 3770 0 0 {name=l1209 lab=g4b}
C {lab_pin.sym} 480 3830 0 0 {name=l1210 lab=vss}
C {cap.sym} 600 3800 0 0 {name=Cw35 value=\{cwire\}}
C {lab_pin.sym} 600 3770 0 0 {name=l1211 lab=g4s}
C {lab_pin.sym} 600 3830 0 0 {name=l1212 lab=vss}
C {cap.sym} 720 3800 0 0 {name=Cw36 value=\{cwire\}}
C {lab_pin.sym} 720 3770 0 0 {name=l1213 lab=g4}
C {lab_pin.sym} 720 3830 0 0 {name=l1214 lab=vss}
C {cap.sym} 840 3800 0 0 {name=Cw37 value=\{cwire\}}
C {lab_pin.sym} 840 3770 0 0 {name=l1215 lab=tb0}
C {lab_pin.sym} 840 3830 0 0 {name=l1216 lab=vss}
C {cap.sym} 960 3800 0 0 {name=Cw38 value=\{cwire\}}
C {lab_pin.sym} 960 3770 0 0 {name=l1217 lab=tb1}
C {lab_pin.sym} 960 3830 0 0 {name=l1218 lab=vss}
C {cap.sym} 1080 3800 0 0 {name=Cw39 value=\{cwire\}}
C {lab_pin.sym} 1080 3770 0 0 {name=l1219 lab=tb2}
C {lab_pin.sym} 1080 3830 0 0 {name=l1220 lab=vss}
C {cap.sym} 0 3920 0 0 {name=Cw40 value=\{cwire\}}
C {lab_pin.sym} 0 3890 0 0 {name=l1221 lab=tb3}
C {lab_pin.sym} 0 3950 0 0 {name=l1222 lab=vss}
C {cap.sym} 120 3920 0 0 {name=Cw41 value=\{cwire\}}
C {lab_pin.sym} 120 3890 0 0 {name=l1223 lab=tb4}
C {lab_pin.sym} 120 3950 0 0 {name=l1224 lab=vss}
C {cap.sym} 240 3920 0 0 {name=Cw42 value=\{cwire\}}
C {lab_pin.sym} 240 3890 0 0 {name=l1225 lab=tb5}
C {lab_pin.sym} 240 3950 0 0 {name=l1226 lab=vss}
C {cap.sym} 360 3920 0 0 {name=Cw43 value=\{cwire\}}
C {lab_pin.sym} 360 3890 0 0 {name=l1227 lab=tt0}
C {lab_pin.sym} 360 3950 0 0 {name=l1228 lab=vss}
C {cap.sym} 480 3920 0 0 {name=Cw44 value=\{cwire\}}
C {lab_pin.sym} 480 3890 0 0 {name=l1229 lab=tt1}
C {lab_pin.sym} 480 3950 0 0 {name=l1230 lab=vss}
C {cap.sym} 600 3920 0 0 {name=Cw45 value=\{cwire\}}
C {lab_pin.sym} 600 3890 0 0 {name=l1231 lab=tt2}
C {lab_pin.sym} 600 3950 0 0 {name=l1232 lab=vss}
C {cap.sym} 720 3920 0 0 {name=Cw46 value=\{cwire\}}
C {lab_pin.sym} 720 3890 0 0 {name=l1233 lab=tt3}
C {lab_pin.sym} 720 3950 0 0 {name=l1234 lab=vss}
C {cap.sym} 840 3920 0 0 {name=Cw47 value=\{cwire\}}
C {lab_pin.sym} 840 3890 0 0 {name=l1235 lab=tt4}
C {lab_pin.sym} 840 3950 0 0 {name=l1236 lab=vss}
C {cap.sym} 960 3920 0 0 {name=Cw48 value=\{cwire\}}
C {lab_pin.sym} 960 3890 0 0 {name=l1237 lab=tt5}
C {lab_pin.sym} 960 3950 0 0 {name=l1238 lab=vss}
