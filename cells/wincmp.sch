v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=wa}
C {ipin.sym} -800 -340 0 0 {name=p2 lab=wb}
C {ipin.sym} -800 -280 0 0 {name=p3 lab=ref}
C {opin.sym} -800 -220 0 0 {name=p4 lab=fine_hi}
C {opin.sym} -800 -160 0 0 {name=p5 lab=fine_lo}
C {iopin.sym} -800 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -40 0 0 {name=p7 lab=vss}
C {nfet.sym} -500 -100 0 0 {name=M1 model=nmos_slvt nfin=4}
C {lab_pin.sym} -480 -130 0 1 {name=l1 lab=wa}
C {lab_pin.sym} -520 -100 0 0 {name=l2 lab=wa}
C {lab_pin.sym} -480 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -480 -100 0 1 {name=l4 lab=vss}
C {nfet.sym} -500 100 0 0 {name=M2 model=nmos_slvt nfin=4}
C {lab_pin.sym} -480 70 0 1 {name=l5 lab=wb}
C {lab_pin.sym} -520 100 0 0 {name=l6 lab=wb}
C {lab_pin.sym} -480 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -480 100 0 1 {name=l8 lab=vss}
T {4 fins slvt: wa and wb land near 0.15 V, and each gate carries 19 input fins} -440 0 0 0 0.2 0.2 {}
C {pfet.sym} -300 -370 0 0 {name=M3 model=pmos_lvt nfin=2}
C {lab_pin.sym} -280 -340 0 1 {name=l9 lab=ref_n}
C {lab_pin.sym} -320 -370 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -280 -400 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 -370 0 1 {name=l12 lab=vdd}
C {nfet.sym} -300 -230 0 0 {name=M4 model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 -260 0 1 {name=l13 lab=ref_n}
C {lab_pin.sym} -320 -230 0 0 {name=l14 lab=ref}
C {lab_pin.sym} -280 -200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 -230 0 1 {name=l16 lab=vss}
C {pfet.sym} -300 -130 0 0 {name=M5 model=pmos_lvt nfin=6}
C {lab_pin.sym} -280 -100 0 1 {name=l17 lab=clk}
C {lab_pin.sym} -320 -130 0 0 {name=l18 lab=ref_n}
C {lab_pin.sym} -280 -160 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -280 -130 0 1 {name=l20 lab=vdd}
C {nfet.sym} -300 10 0 0 {name=M6 model=nmos_lvt nfin=4}
C {lab_pin.sym} -280 -20 0 1 {name=l21 lab=clk}
C {lab_pin.sym} -320 10 0 0 {name=l22 lab=ref_n}
C {lab_pin.sym} -280 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 10 0 1 {name=l24 lab=vss}
T {small first stage: light load on ref. 6/4 fins second stage: clk drives 20 precharge fins with the edges it had on 8} -240 -300 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=M7 model=nmos_slvt nfin=7}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=in_a_hi}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=wa}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
C {nfet.sym} 200 300 0 0 {name=M8 model=nmos_slvt nfin=12}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=in_b_hi}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=wb}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=vss}
T {7:12 fins set the trip at wa/wb = 1.71 (share 0.63). No clocked tail: the inputs conduct all the time, so wa and wb take no kickback} 260 300 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=M9 model=nmos_lvt nfin=12}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=p_hi}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=in_a_hi}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
C {nfet.sym} 200 160 0 0 {name=M10 model=nmos_lvt nfin=12}
C {lab_pin.sym} 220 130 0 1 {name=l37 lab=q_hi}
C {lab_pin.sym} 180 160 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 220 190 0 1 {name=l39 lab=in_b_hi}
C {lab_pin.sym} 220 160 0 1 {name=l40 lab=vss}
T {12 fins both: equal load on p and q, and the inputs never see p and q swing} 260 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 20 0 0 {name=M11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -10 0 1 {name=l41 lab=outa_hi}
C {lab_pin.sym} -20 20 0 0 {name=l42 lab=outb_hi}
C {lab_pin.sym} 20 50 0 1 {name=l43 lab=p_hi}
C {lab_pin.sym} 20 20 0 1 {name=l44 lab=vss}
C {nfet.sym} 200 20 0 0 {name=M12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 -10 0 1 {name=l45 lab=outb_hi}
C {lab_pin.sym} 180 20 0 0 {name=l46 lab=outa_hi}
C {lab_pin.sym} 220 50 0 1 {name=l47 lab=q_hi}
C {lab_pin.sym} 220 20 0 1 {name=l48 lab=vss}
C {pfet.sym} 0 -120 0 0 {name=M13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -90 0 1 {name=l49 lab=outa_hi}
C {lab_pin.sym} -20 -120 0 0 {name=l50 lab=outb_hi}
C {lab_pin.sym} 20 -150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l52 lab=vdd}
C {pfet.sym} 200 -120 0 0 {name=M14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 -90 0 1 {name=l53 lab=outb_hi}
C {lab_pin.sym} 180 -120 0 0 {name=l54 lab=outa_hi}
C {lab_pin.sym} 220 -150 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l56 lab=vdd}
C {pfet.sym} 360 -120 0 0 {name=M15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 -90 0 1 {name=l57 lab=outa_hi}
C {lab_pin.sym} 340 -120 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 380 -150 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 -120 0 1 {name=l60 lab=vdd}
C {pfet.sym} 460 -120 0 0 {name=M16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 -90 0 1 {name=l61 lab=outb_hi}
C {lab_pin.sym} 440 -120 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 480 -150 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 480 -120 0 1 {name=l64 lab=vdd}
C {pfet.sym} 560 -120 0 0 {name=M17 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 -90 0 1 {name=l65 lab=p_hi}
C {lab_pin.sym} 540 -120 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 580 -150 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l68 lab=vdd}
C {pfet.sym} 660 -120 0 0 {name=M18 model=pmos_lvt nfin=4}
C {lab_pin.sym} 680 -90 0 1 {name=l69 lab=q_hi}
C {lab_pin.sym} 640 -120 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 680 -150 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 680 -120 0 1 {name=l72 lab=vdd}
T {1 fin resets on outa and outb: light load on the decision nodes. 4 fins on p and q, so ngspice's operating-point search at -40 C can't leave a latch half set through them} 360 -200 0 0 0.2 0.2 {}
C {pfet.sym} 0 490 0 0 {name=M19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 520 0 1 {name=l73 lab=set_hi}
C {lab_pin.sym} -20 490 0 0 {name=l74 lab=outa_hi}
C {lab_pin.sym} 20 460 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l76 lab=vdd}
C {nfet.sym} 0 630 0 0 {name=M20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 600 0 1 {name=l77 lab=set_hi}
C {lab_pin.sym} -20 630 0 0 {name=l78 lab=outa_hi}
C {lab_pin.sym} 20 660 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l80 lab=vss}
C {pfet.sym} 200 490 0 0 {name=M21 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 520 0 1 {name=l81 lab=reset_hi}
C {lab_pin.sym} 180 490 0 0 {name=l82 lab=outb_hi}
C {lab_pin.sym} 220 460 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 490 0 1 {name=l84 lab=vdd}
C {nfet.sym} 200 630 0 0 {name=M22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 600 0 1 {name=l85 lab=reset_hi}
C {lab_pin.sym} 180 630 0 0 {name=l86 lab=outb_hi}
C {lab_pin.sym} 220 660 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l88 lab=vss}
T {same load on both decision nodes, whatever the latch holds; low threshold ignores the losing dip} -100 660 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=M23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 670 0 1 {name=l89 lab=nor_a_hi}
C {lab_pin.sym} 380 640 0 0 {name=l90 lab=reset_hi}
C {lab_pin.sym} 420 610 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l92 lab=vdd}
C {pfet.sym} 400 760 0 0 {name=M24 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 790 0 1 {name=l93 lab=state_hi}
C {lab_pin.sym} 380 760 0 0 {name=l94 lab=state_n_hi}
C {lab_pin.sym} 420 730 0 1 {name=l95 lab=nor_a_hi}
C {lab_pin.sym} 420 760 0 1 {name=l96 lab=vdd}
C {nfet.sym} 400 900 0 0 {name=M25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 870 0 1 {name=l97 lab=state_hi}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=reset_hi}
C {lab_pin.sym} 420 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l100 lab=vss}
C {nfet.sym} 520 900 0 0 {name=M26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 870 0 1 {name=l101 lab=state_hi}
C {lab_pin.sym} 500 900 0 0 {name=l102 lab=state_n_hi}
C {lab_pin.sym} 540 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 900 0 1 {name=l104 lab=vss}
C {pfet.sym} 650 640 0 0 {name=M27 model=pmos_lvt nfin=2}
C {lab_pin.sym} 670 670 0 1 {name=l105 lab=nor_b_hi}
C {lab_pin.sym} 630 640 0 0 {name=l106 lab=set_hi}
C {lab_pin.sym} 670 610 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 670 640 0 1 {name=l108 lab=vdd}
C {pfet.sym} 650 760 0 0 {name=M28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 670 790 0 1 {name=l109 lab=state_n_hi}
C {lab_pin.sym} 630 760 0 0 {name=l110 lab=state_hi}
C {lab_pin.sym} 670 730 0 1 {name=l111 lab=nor_b_hi}
C {lab_pin.sym} 670 760 0 1 {name=l112 lab=vdd}
C {nfet.sym} 650 900 0 0 {name=M29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 670 870 0 1 {name=l113 lab=state_n_hi}
C {lab_pin.sym} 630 900 0 0 {name=l114 lab=set_hi}
C {lab_pin.sym} 670 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 670 900 0 1 {name=l116 lab=vss}
C {nfet.sym} 770 900 0 0 {name=M30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 790 870 0 1 {name=l117 lab=state_n_hi}
C {lab_pin.sym} 750 900 0 0 {name=l118 lab=state_hi}
C {lab_pin.sym} 790 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 790 900 0 1 {name=l120 lab=vss}
C {pfet.sym} 900 490 0 0 {name=M31 model=pmos_lvt nfin=3}
C {lab_pin.sym} 920 520 0 1 {name=l121 lab=fine_hi}
C {lab_pin.sym} 880 490 0 0 {name=l122 lab=state_n_hi}
C {lab_pin.sym} 920 460 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 920 490 0 1 {name=l124 lab=vdd}
C {nfet.sym} 900 630 0 0 {name=M32 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 600 0 1 {name=l125 lab=fine_hi}
C {lab_pin.sym} 880 630 0 0 {name=l126 lab=state_n_hi}
C {lab_pin.sym} 920 660 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 630 0 1 {name=l128 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=M33 model=nmos_slvt nfin=7}
C {lab_pin.sym} 1520 270 0 1 {name=l129 lab=in_a_lo}
C {lab_pin.sym} 1480 300 0 0 {name=l130 lab=wb}
C {lab_pin.sym} 1520 330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l132 lab=vss}
C {nfet.sym} 1700 300 0 0 {name=M34 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1720 270 0 1 {name=l133 lab=in_b_lo}
C {lab_pin.sym} 1680 300 0 0 {name=l134 lab=wa}
C {lab_pin.sym} 1720 330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l136 lab=vss}
T {7:12 fins set the trip at wb/wa = 1.71 (share 0.37). No clocked tail: the inputs conduct all the time, so wa and wb take no kickback} 1760 300 0 0 0.2 0.2 {}
C {nfet.sym} 1500 160 0 0 {name=M35 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1520 130 0 1 {name=l137 lab=p_lo}
C {lab_pin.sym} 1480 160 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1520 190 0 1 {name=l139 lab=in_a_lo}
C {lab_pin.sym} 1520 160 0 1 {name=l140 lab=vss}
C {nfet.sym} 1700 160 0 0 {name=M36 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1720 130 0 1 {name=l141 lab=q_lo}
C {lab_pin.sym} 1680 160 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1720 190 0 1 {name=l143 lab=in_b_lo}
C {lab_pin.sym} 1720 160 0 1 {name=l144 lab=vss}
T {12 fins both: equal load on p and q, and the inputs never see p and q swing} 1760 160 0 0 0.2 0.2 {}
C {nfet.sym} 1500 20 0 0 {name=M37 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 -10 0 1 {name=l145 lab=outa_lo}
C {lab_pin.sym} 1480 20 0 0 {name=l146 lab=outb_lo}
C {lab_pin.sym} 1520 50 0 1 {name=l147 lab=p_lo}
C {lab_pin.sym} 1520 20 0 1 {name=l148 lab=vss}
C {nfet.sym} 1700 20 0 0 {name=M38 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1720 -10 0 1 {name=l149 lab=outb_lo}
C {lab_pin.sym} 1680 20 0 0 {name=l150 lab=outa_lo}
C {lab_pin.sym} 1720 50 0 1 {name=l151 lab=q_lo}
C {lab_pin.sym} 1720 20 0 1 {name=l152 lab=vss}
C {pfet.sym} 1500 -120 0 0 {name=M39 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 -90 0 1 {name=l153 lab=outa_lo}
C {lab_pin.sym} 1480 -120 0 0 {name=l154 lab=outb_lo}
C {lab_pin.sym} 1520 -150 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 -120 0 1 {name=l156 lab=vdd}
C {pfet.sym} 1700 -120 0 0 {name=M40 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 -90 0 1 {name=l157 lab=outb_lo}
C {lab_pin.sym} 1680 -120 0 0 {name=l158 lab=outa_lo}
C {lab_pin.sym} 1720 -150 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l160 lab=vdd}
C {pfet.sym} 1860 -120 0 0 {name=M41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 -90 0 1 {name=l161 lab=outa_lo}
C {lab_pin.sym} 1840 -120 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 1880 -150 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1880 -120 0 1 {name=l164 lab=vdd}
C {pfet.sym} 1960 -120 0 0 {name=M42 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1980 -90 0 1 {name=l165 lab=outb_lo}
C {lab_pin.sym} 1940 -120 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 1980 -150 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1980 -120 0 1 {name=l168 lab=vdd}
C {pfet.sym} 2060 -120 0 0 {name=M43 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2080 -90 0 1 {name=l169 lab=p_lo}
C {lab_pin.sym} 2040 -120 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 2080 -150 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2080 -120 0 1 {name=l172 lab=vdd}
C {pfet.sym} 2160 -120 0 0 {name=M44 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2180 -90 0 1 {name=l173 lab=q_lo}
C {lab_pin.sym} 2140 -120 0 0 {name=l174 lab=clk}
C {lab_pin.sym} 2180 -150 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2180 -120 0 1 {name=l176 lab=vdd}
T {1 fin resets on outa and outb, 4 fins on p and q, as in the high comparator} 1860 -200 0 0 0.2 0.2 {}
C {pfet.sym} 1500 490 0 0 {name=M45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 520 0 1 {name=l177 lab=set_lo}
C {lab_pin.sym} 1480 490 0 0 {name=l178 lab=outa_lo}
C {lab_pin.sym} 1520 460 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1520 490 0 1 {name=l180 lab=vdd}
C {nfet.sym} 1500 630 0 0 {name=M46 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 600 0 1 {name=l181 lab=set_lo}
C {lab_pin.sym} 1480 630 0 0 {name=l182 lab=outa_lo}
C {lab_pin.sym} 1520 660 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1520 630 0 1 {name=l184 lab=vss}
C {pfet.sym} 1700 490 0 0 {name=M47 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1720 520 0 1 {name=l185 lab=reset_lo}
C {lab_pin.sym} 1680 490 0 0 {name=l186 lab=outb_lo}
C {lab_pin.sym} 1720 460 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1720 490 0 1 {name=l188 lab=vdd}
C {nfet.sym} 1700 630 0 0 {name=M48 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1720 600 0 1 {name=l189 lab=reset_lo}
C {lab_pin.sym} 1680 630 0 0 {name=l190 lab=outb_lo}
C {lab_pin.sym} 1720 660 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1720 630 0 1 {name=l192 lab=vss}
T {same load on both decision nodes, whatever the latch holds; low threshold ignores the losing dip} 1400 660 0 0 0.2 0.2 {}
C {pfet.sym} 1900 640 0 0 {name=M49 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1920 670 0 1 {name=l193 lab=nor_a_lo}
C {lab_pin.sym} 1880 640 0 0 {name=l194 lab=reset_lo}
C {lab_pin.sym} 1920 610 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1920 640 0 1 {name=l196 lab=vdd}
C {pfet.sym} 1900 760 0 0 {name=M50 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1920 790 0 1 {name=l197 lab=state_lo}
C {lab_pin.sym} 1880 760 0 0 {name=l198 lab=state_n_lo}
C {lab_pin.sym} 1920 730 0 1 {name=l199 lab=nor_a_lo}
C {lab_pin.sym} 1920 760 0 1 {name=l200 lab=vdd}
C {nfet.sym} 1900 900 0 0 {name=M51 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1920 870 0 1 {name=l201 lab=state_lo}
C {lab_pin.sym} 1880 900 0 0 {name=l202 lab=reset_lo}
C {lab_pin.sym} 1920 930 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1920 900 0 1 {name=l204 lab=vss}
C {nfet.sym} 2020 900 0 0 {name=M52 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2040 870 0 1 {name=l205 lab=state_lo}
C {lab_pin.sym} 2000 900 0 0 {name=l206 lab=state_n_lo}
C {lab_pin.sym} 2040 930 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2040 900 0 1 {name=l208 lab=vss}
C {pfet.sym} 2150 640 0 0 {name=M53 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2170 670 0 1 {name=l209 lab=nor_b_lo}
C {lab_pin.sym} 2130 640 0 0 {name=l210 lab=set_lo}
C {lab_pin.sym} 2170 610 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2170 640 0 1 {name=l212 lab=vdd}
C {pfet.sym} 2150 760 0 0 {name=M54 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2170 790 0 1 {name=l213 lab=state_n_lo}
C {lab_pin.sym} 2130 760 0 0 {name=l214 lab=state_lo}
C {lab_pin.sym} 2170 730 0 1 {name=l215 lab=nor_b_lo}
C {lab_pin.sym} 2170 760 0 1 {name=l216 lab=vdd}
C {nfet.sym} 2150 900 0 0 {name=M55 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2170 870 0 1 {name=l217 lab=state_n_lo}
C {lab_pin.sym} 2130 900 0 0 {name=l218 lab=set_lo}
C {lab_pin.sym} 2170 930 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2170 900 0 1 {name=l220 lab=vss}
C {nfet.sym} 2270 900 0 0 {name=M56 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2290 870 0 1 {name=l221 lab=state_n_lo}
C {lab_pin.sym} 2250 900 0 0 {name=l222 lab=state_lo}
C {lab_pin.sym} 2290 930 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2290 900 0 1 {name=l224 lab=vss}
C {pfet.sym} 2400 490 0 0 {name=M57 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2420 520 0 1 {name=l225 lab=fine_lo}
C {lab_pin.sym} 2380 490 0 0 {name=l226 lab=state_n_lo}
C {lab_pin.sym} 2420 460 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2420 490 0 1 {name=l228 lab=vdd}
C {nfet.sym} 2400 630 0 0 {name=M58 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2420 600 0 1 {name=l229 lab=fine_lo}
C {lab_pin.sym} 2380 630 0 0 {name=l230 lab=state_n_lo}
C {lab_pin.sym} 2420 660 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2420 630 0 1 {name=l232 lab=vss}
C {cap.sym} -800 1200 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} -800 1170 0 1 {name=l233 lab=ref_n}
C {lab_pin.sym} -800 1230 0 1 {name=l234 lab=vss}
C {cap.sym} -700 1200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} -700 1170 0 1 {name=l235 lab=clk}
C {lab_pin.sym} -700 1230 0 1 {name=l236 lab=vss}
C {cap.sym} -600 1200 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} -600 1170 0 1 {name=l237 lab=in_a_hi}
C {lab_pin.sym} -600 1230 0 1 {name=l238 lab=vss}
C {cap.sym} -500 1200 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} -500 1170 0 1 {name=l239 lab=in_b_hi}
C {lab_pin.sym} -500 1230 0 1 {name=l240 lab=vss}
C {cap.sym} -400 1200 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} -400 1170 0 1 {name=l241 lab=p_hi}
C {lab_pin.sym} -400 1230 0 1 {name=l242 lab=vss}
C {cap.sym} -300 1200 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} -300 1170 0 1 {name=l243 lab=q_hi}
C {lab_pin.sym} -300 1230 0 1 {name=l244 lab=vss}
C {cap.sym} -200 1200 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} -200 1170 0 1 {name=l245 lab=outa_hi}
C {lab_pin.sym} -200 1230 0 1 {name=l246 lab=vss}
C {cap.sym} -100 1200 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} -100 1170 0 1 {name=l247 lab=outb_hi}
C {lab_pin.sym} -100 1230 0 1 {name=l248 lab=vss}
C {cap.sym} 0 1200 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 1 {name=l249 lab=set_hi}
C {lab_pin.sym} 0 1230 0 1 {name=l250 lab=vss}
C {cap.sym} 100 1200 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 100 1170 0 1 {name=l251 lab=reset_hi}
C {lab_pin.sym} 100 1230 0 1 {name=l252 lab=vss}
C {cap.sym} 200 1200 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 200 1170 0 1 {name=l253 lab=state_hi}
C {lab_pin.sym} 200 1230 0 1 {name=l254 lab=vss}
C {cap.sym} 300 1200 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 300 1170 0 1 {name=l255 lab=state_n_hi}
C {lab_pin.sym} 300 1230 0 1 {name=l256 lab=vss}
C {cap.sym} 400 1200 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 400 1170 0 1 {name=l257 lab=nor_a_hi}
C {lab_pin.sym} 400 1230 0 1 {name=l258 lab=vss}
C {cap.sym} 500 1200 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 500 1170 0 1 {name=l259 lab=nor_b_hi}
C {lab_pin.sym} 500 1230 0 1 {name=l260 lab=vss}
C {cap.sym} 600 1200 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 600 1170 0 1 {name=l261 lab=in_a_lo}
C {lab_pin.sym} 600 1230 0 1 {name=l262 lab=vss}
C {cap.sym} 700 1200 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 700 1170 0 1 {name=l263 lab=in_b_lo}
C {lab_pin.sym} 700 1230 0 1 {name=l264 lab=vss}
C {cap.sym} 800 1200 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 800 1170 0 1 {name=l265 lab=p_lo}
C {lab_pin.sym} 800 1230 0 1 {name=l266 lab=vss}
C {cap.sym} 900 1200 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 900 1170 0 1 {name=l267 lab=q_lo}
C {lab_pin.sym} 900 1230 0 1 {name=l268 lab=vss}
C {cap.sym} 1000 1200 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 1000 1170 0 1 {name=l269 lab=outa_lo}
C {lab_pin.sym} 1000 1230 0 1 {name=l270 lab=vss}
C {cap.sym} 1100 1200 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 1100 1170 0 1 {name=l271 lab=outb_lo}
C {lab_pin.sym} 1100 1230 0 1 {name=l272 lab=vss}
C {cap.sym} 1200 1200 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 1200 1170 0 1 {name=l273 lab=set_lo}
C {lab_pin.sym} 1200 1230 0 1 {name=l274 lab=vss}
C {cap.sym} 1300 1200 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 1300 1170 0 1 {name=l275 lab=reset_lo}
C {lab_pin.sym} 1300 1230 0 1 {name=l276 lab=vss}
C {cap.sym} 1400 1200 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 1400 1170 0 1 {name=l277 lab=state_lo}
C {lab_pin.sym} 1400 1230 0 1 {name=l278 lab=vss}
C {cap.sym} 1500 1200 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 1500 1170 0 1 {name=l279 lab=state_n_lo}
C {lab_pin.sym} 1500 1230 0 1 {name=l280 lab=vss}
C {cap.sym} 1600 1200 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 1600 1170 0 1 {name=l281 lab=nor_a_lo}
C {lab_pin.sym} 1600 1230 0 1 {name=l282 lab=vss}
C {cap.sym} 1700 1200 0 0 {name=C26 value=\{cwire\}}
C {lab_pin.sym} 1700 1170 0 1 {name=l283 lab=nor_b_lo}
C {lab_pin.sym} 1700 1230 0 1 {name=l284 lab=vss}
T {keepers, 1 fin lvt: while reset or set is high, the node between the two PMOS of its NOR has only leakage, and at -40 C the core had no operating point. Each holds the node at vss, the level the NOR output already has then} 0 1650 0 0 0.2 0.2 {}
C {nfet.sym} 0 1750 0 0 {name=M59 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1720 0 1 {name=lk1 lab=nor_a_hi}
C {lab_pin.sym} 20 1780 0 1 {name=lk2 lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=lk3 lab=vss}
C {lab_pin.sym} -20 1750 0 0 {name=lk4 lab=reset_hi}
C {nfet.sym} 300 1750 0 0 {name=M60 model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 1720 0 1 {name=lk5 lab=nor_b_hi}
C {lab_pin.sym} 320 1780 0 1 {name=lk6 lab=vss}
C {lab_pin.sym} 320 1750 0 1 {name=lk7 lab=vss}
C {lab_pin.sym} 280 1750 0 0 {name=lk8 lab=set_hi}
C {nfet.sym} 600 1750 0 0 {name=M61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1720 0 1 {name=lk9 lab=nor_a_lo}
C {lab_pin.sym} 620 1780 0 1 {name=lk10 lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=lk11 lab=vss}
C {lab_pin.sym} 580 1750 0 0 {name=lk12 lab=reset_lo}
C {nfet.sym} 900 1750 0 0 {name=M62 model=nmos_lvt nfin=1}
C {lab_pin.sym} 920 1720 0 1 {name=lk13 lab=nor_b_lo}
C {lab_pin.sym} 920 1780 0 1 {name=lk14 lab=vss}
C {lab_pin.sym} 920 1750 0 1 {name=lk15 lab=vss}
C {lab_pin.sym} 880 1750 0 0 {name=lk16 lab=set_lo}
C {cap.sym} 1800 1200 0 0 {name=C27 value=\{4f*cscale\}}
C {lab_pin.sym} 1800 1170 0 1 {name=l285 lab=fine_hi}
C {lab_pin.sym} 1800 1230 0 1 {name=l286 lab=vss}
C {cap.sym} 1900 1200 0 0 {name=C28 value=\{4f*cscale\}}
C {lab_pin.sym} 1900 1170 0 1 {name=l287 lab=fine_lo}
C {lab_pin.sym} 1900 1230 0 1 {name=l288 lab=vss}
T {4 fF on each flag output: the controller input and route it drives. The kit's transistor cards give a drain no junction capacitance, so without it the output node has only the overlap to its input, and a latch flip on a slow decision stopped trapezoidal runs at ff, -40 C} 1800 1300 0 0 0.2 0.2 {}
