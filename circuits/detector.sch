v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector.sch    Dual-edge period detector} -400 -340 0 0 0.4 0.4 {}
T {Each input has a chain of four set-only static latches: armed (clock low while enabled), first (next rising edge), low, second (next rising edge).} -400 -280 0 0 0.2 0.2 {}
T {Latches are ratioed: a 4 fin stack sets a 1 fin keeper pair, and det_rst clears all four. The armed stack also takes det_rstb, so det_rst overrides det_en. Nothing floats, so no node droops at 125 C.} -400 -250 0 0 0.2 0.2 {}
T {Rising pulses run from each first edge until both are seen, the falling ones likewise from the second edges, plus the reset tail.} -400 -220 0 0 0.2 0.2 {}
T {With ofs_en the fb input is replaced by the reference through a copy of the divider's path from ck to fb (the prescaler's output flop stages, pck buffer and retiming flop), so the trim sees the same latency term.} -400 -160 0 0 0.2 0.2 {}
T {Main pump: up = ref first or fb second, down = fb first or ref second, so its net charge is I (T - Tfb). Replica: the main down pulse on both switches.} -400 -190 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=det_rst}
C {ipin.sym} -400 200 0 0 {name=p6 lab=det_en}
C {ipin.sym} -400 240 0 0 {name=p11 lab=ofs_en}
C {opin.sym} -400 280 0 0 {name=p7 lab=up_m}
C {opin.sym} -400 320 0 0 {name=p8 lab=dn_m}
C {opin.sym} -400 360 0 0 {name=p9 lab=up_r}
C {opin.sym} -400 400 0 0 {name=p10 lab=dn_r}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=det_rstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=det_rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: control, no timing path} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=det_rstb}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=det_rst}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 1120 0 0 0 {name=N3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=r_cb}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 1140 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vdd}
T {2 fin: one inverter of load on ref and fb} 1180 40 0 0 0.15 0.15 {}
C {nfet.sym} 1680 0 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=r_cb}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1700 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 2240 0 0 0 {name=N5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2260 -30 0 0 {name=l17 lab=r_arm_b}
C {lab_pin.sym} 2220 0 0 0 {name=l18 lab=r_cb}
C {lab_pin.sym} 2260 30 0 0 {name=l19 lab=r_arm_x}
C {lab_pin.sym} 2260 0 0 0 {name=l20 lab=vss}
T {4 fin stack: overrides the 1 fin keeper} 2300 40 0 0 0.15 0.15 {}
C {nfet.sym} 2800 0 0 0 {name=N6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=r_arm_x}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=det_en}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=r_arm_y}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 240 0 0 {name=N7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=r_arm_y}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=det_rstb}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
C {pfet.sym} 560 240 0 0 {name=N8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 210 0 0 {name=l29 lab=r_arm}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=r_arm_b}
C {lab_pin.sym} 580 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l32 lab=vdd}
T {1 fin keeper pair: static, holds for ns at 125 C} 620 280 0 0 0.15 0.15 {}
C {nfet.sym} 1120 240 0 0 {name=N9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 210 0 0 {name=l33 lab=r_arm}
C {lab_pin.sym} 1100 240 0 0 {name=l34 lab=r_arm_b}
C {lab_pin.sym} 1140 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1140 240 0 0 {name=l36 lab=vss}
C {pfet.sym} 1680 240 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 210 0 0 {name=l37 lab=r_arm_b}
C {lab_pin.sym} 1660 240 0 0 {name=l38 lab=r_arm}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 240 0 0 {name=l40 lab=vdd}
C {nfet.sym} 2240 240 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 210 0 0 {name=l41 lab=r_arm_b}
C {lab_pin.sym} 2220 240 0 0 {name=l42 lab=r_arm}
C {lab_pin.sym} 2260 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2260 240 0 0 {name=l44 lab=vss}
C {nfet.sym} 2800 240 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 210 0 0 {name=l45 lab=r_arm}
C {lab_pin.sym} 2780 240 0 0 {name=l46 lab=det_rst}
C {lab_pin.sym} 2820 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2820 240 0 0 {name=l48 lab=vss}
T {2 fin: reset beats the 1 fin keeper} 2860 280 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=r_first}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=r_cb}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=r_first_x}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {4 fin stack: overrides the 1 fin keeper} 60 520 0 0 0.15 0.15 {}
C {pfet.sym} 560 480 0 0 {name=N14 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 450 0 0 {name=l53 lab=r_first_x}
C {lab_pin.sym} 540 480 0 0 {name=l54 lab=r_arm_b}
C {lab_pin.sym} 580 510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1120 480 0 0 {name=N15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 450 0 0 {name=l57 lab=r_first_b}
C {lab_pin.sym} 1100 480 0 0 {name=l58 lab=r_first}
C {lab_pin.sym} 1140 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1140 480 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1680 480 0 0 {name=N16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 450 0 0 {name=l61 lab=r_first_b}
C {lab_pin.sym} 1660 480 0 0 {name=l62 lab=r_first}
C {lab_pin.sym} 1700 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l64 lab=vss}
C {pfet.sym} 2240 480 0 0 {name=N17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 450 0 0 {name=l65 lab=r_first}
C {lab_pin.sym} 2220 480 0 0 {name=l66 lab=r_first_b}
C {lab_pin.sym} 2260 510 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2260 480 0 0 {name=l68 lab=vdd}
C {nfet.sym} 2800 480 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 450 0 0 {name=l69 lab=r_first}
C {lab_pin.sym} 2780 480 0 0 {name=l70 lab=r_first_b}
C {lab_pin.sym} 2820 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2820 480 0 0 {name=l72 lab=vss}
C {nfet.sym} 0 720 0 0 {name=N19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=r_first}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=det_rst}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
T {4 fin: reset on the set node} 60 760 0 0 0.15 0.15 {}
C {nfet.sym} 560 720 0 0 {name=N20 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 690 0 0 {name=l77 lab=r_low_b}
C {lab_pin.sym} 540 720 0 0 {name=l78 lab=r_cb}
C {lab_pin.sym} 580 750 0 0 {name=l79 lab=r_low_x}
C {lab_pin.sym} 580 720 0 0 {name=l80 lab=vss}
C {nfet.sym} 1120 720 0 0 {name=N21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 690 0 0 {name=l81 lab=r_low_x}
C {lab_pin.sym} 1100 720 0 0 {name=l82 lab=r_first}
C {lab_pin.sym} 1140 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1140 720 0 0 {name=l84 lab=vss}
C {pfet.sym} 1680 720 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 690 0 0 {name=l85 lab=r_low}
C {lab_pin.sym} 1660 720 0 0 {name=l86 lab=r_low_b}
C {lab_pin.sym} 1700 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1700 720 0 0 {name=l88 lab=vdd}
C {nfet.sym} 2240 720 0 0 {name=N23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 690 0 0 {name=l89 lab=r_low}
C {lab_pin.sym} 2220 720 0 0 {name=l90 lab=r_low_b}
C {lab_pin.sym} 2260 750 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2260 720 0 0 {name=l92 lab=vss}
C {pfet.sym} 2800 720 0 0 {name=N24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 690 0 0 {name=l93 lab=r_low_b}
C {lab_pin.sym} 2780 720 0 0 {name=l94 lab=r_low}
C {lab_pin.sym} 2820 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2820 720 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=r_low_b}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=r_low}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
C {nfet.sym} 560 960 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 930 0 0 {name=l101 lab=r_low}
C {lab_pin.sym} 540 960 0 0 {name=l102 lab=det_rst}
C {lab_pin.sym} 580 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 580 960 0 0 {name=l104 lab=vss}
C {pfet.sym} 1120 960 0 0 {name=N27 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1140 930 0 0 {name=l105 lab=r_second}
C {lab_pin.sym} 1100 960 0 0 {name=l106 lab=r_cb}
C {lab_pin.sym} 1140 990 0 0 {name=l107 lab=r_second_x}
C {lab_pin.sym} 1140 960 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1680 960 0 0 {name=N28 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 930 0 0 {name=l109 lab=r_second_x}
C {lab_pin.sym} 1660 960 0 0 {name=l110 lab=r_low_b}
C {lab_pin.sym} 1700 990 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 960 0 0 {name=l112 lab=vdd}
C {pfet.sym} 2240 960 0 0 {name=N29 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 930 0 0 {name=l113 lab=r_second_b}
C {lab_pin.sym} 2220 960 0 0 {name=l114 lab=r_second}
C {lab_pin.sym} 2260 990 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2260 960 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2800 960 0 0 {name=N30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 930 0 0 {name=l117 lab=r_second_b}
C {lab_pin.sym} 2780 960 0 0 {name=l118 lab=r_second}
C {lab_pin.sym} 2820 990 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2820 960 0 0 {name=l120 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=N31 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=r_second}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=r_second_b}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
C {nfet.sym} 560 1200 0 0 {name=N32 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1170 0 0 {name=l125 lab=r_second}
C {lab_pin.sym} 540 1200 0 0 {name=l126 lab=r_second_b}
C {lab_pin.sym} 580 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l128 lab=vss}
C {nfet.sym} 1120 1200 0 0 {name=N33 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 1170 0 0 {name=l129 lab=r_second}
C {lab_pin.sym} 1100 1200 0 0 {name=l130 lab=det_rst}
C {lab_pin.sym} 1140 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1140 1200 0 0 {name=l132 lab=vss}
C {pfet.sym} 1680 1200 0 0 {name=N34 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1170 0 0 {name=l133 lab=f_cb}
C {lab_pin.sym} 1660 1200 0 0 {name=l134 lab=fb}
C {lab_pin.sym} 1700 1230 0 0 {name=l135 lab=f_y}
C {lab_pin.sym} 1700 1200 0 0 {name=l136 lab=vdd}
C {nfet.sym} 2240 1200 0 0 {name=N35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 1170 0 0 {name=l137 lab=f_cb}
C {lab_pin.sym} 2220 1200 0 0 {name=l138 lab=fb}
C {lab_pin.sym} 2260 1230 0 0 {name=l139 lab=f_x1}
C {lab_pin.sym} 2260 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 2800 1200 0 0 {name=N36 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2820 1170 0 0 {name=l141 lab=f_arm_b}
C {lab_pin.sym} 2780 1200 0 0 {name=l142 lab=f_cb}
C {lab_pin.sym} 2820 1230 0 0 {name=l143 lab=f_arm_x}
C {lab_pin.sym} 2820 1200 0 0 {name=l144 lab=vss}
C {nfet.sym} 0 1440 0 0 {name=N37 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1410 0 0 {name=l145 lab=f_arm_x}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=det_en}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=f_arm_y}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
C {nfet.sym} 560 1440 0 0 {name=N38 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 1410 0 0 {name=l149 lab=f_arm_y}
C {lab_pin.sym} 540 1440 0 0 {name=l150 lab=det_rstb}
C {lab_pin.sym} 580 1470 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 580 1440 0 0 {name=l152 lab=vss}
C {pfet.sym} 1120 1440 0 0 {name=N39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 1410 0 0 {name=l153 lab=f_arm}
C {lab_pin.sym} 1100 1440 0 0 {name=l154 lab=f_arm_b}
C {lab_pin.sym} 1140 1470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1140 1440 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1680 1440 0 0 {name=N40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1410 0 0 {name=l157 lab=f_arm}
C {lab_pin.sym} 1660 1440 0 0 {name=l158 lab=f_arm_b}
C {lab_pin.sym} 1700 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1700 1440 0 0 {name=l160 lab=vss}
C {pfet.sym} 2240 1440 0 0 {name=N41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 1410 0 0 {name=l161 lab=f_arm_b}
C {lab_pin.sym} 2220 1440 0 0 {name=l162 lab=f_arm}
C {lab_pin.sym} 2260 1470 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2260 1440 0 0 {name=l164 lab=vdd}
C {nfet.sym} 2800 1440 0 0 {name=N42 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 1410 0 0 {name=l165 lab=f_arm_b}
C {lab_pin.sym} 2780 1440 0 0 {name=l166 lab=f_arm}
C {lab_pin.sym} 2820 1470 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2820 1440 0 0 {name=l168 lab=vss}
C {nfet.sym} 0 1680 0 0 {name=N43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1650 0 0 {name=l169 lab=f_arm}
C {lab_pin.sym} -20 1680 0 0 {name=l170 lab=det_rst}
C {lab_pin.sym} 20 1710 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l172 lab=vss}
C {pfet.sym} 560 1680 0 0 {name=N44 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 1650 0 0 {name=l173 lab=f_first}
C {lab_pin.sym} 540 1680 0 0 {name=l174 lab=f_cb}
C {lab_pin.sym} 580 1710 0 0 {name=l175 lab=f_first_x}
C {lab_pin.sym} 580 1680 0 0 {name=l176 lab=vdd}
C {pfet.sym} 1120 1680 0 0 {name=N45 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1140 1650 0 0 {name=l177 lab=f_first_x}
C {lab_pin.sym} 1100 1680 0 0 {name=l178 lab=f_arm_b}
C {lab_pin.sym} 1140 1710 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1140 1680 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1680 1680 0 0 {name=N46 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1650 0 0 {name=l181 lab=f_first_b}
C {lab_pin.sym} 1660 1680 0 0 {name=l182 lab=f_first}
C {lab_pin.sym} 1700 1710 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1700 1680 0 0 {name=l184 lab=vdd}
C {nfet.sym} 2240 1680 0 0 {name=N47 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 1650 0 0 {name=l185 lab=f_first_b}
C {lab_pin.sym} 2220 1680 0 0 {name=l186 lab=f_first}
C {lab_pin.sym} 2260 1710 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2260 1680 0 0 {name=l188 lab=vss}
C {pfet.sym} 2800 1680 0 0 {name=N48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 1650 0 0 {name=l189 lab=f_first}
C {lab_pin.sym} 2780 1680 0 0 {name=l190 lab=f_first_b}
C {lab_pin.sym} 2820 1710 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2820 1680 0 0 {name=l192 lab=vdd}
C {nfet.sym} 0 1920 0 0 {name=N49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1890 0 0 {name=l193 lab=f_first}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=f_first_b}
C {lab_pin.sym} 20 1950 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=vss}
C {nfet.sym} 560 1920 0 0 {name=N50 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 1890 0 0 {name=l197 lab=f_first}
C {lab_pin.sym} 540 1920 0 0 {name=l198 lab=det_rst}
C {lab_pin.sym} 580 1950 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 580 1920 0 0 {name=l200 lab=vss}
C {nfet.sym} 1120 1920 0 0 {name=N51 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 1890 0 0 {name=l201 lab=f_low_b}
C {lab_pin.sym} 1100 1920 0 0 {name=l202 lab=f_cb}
C {lab_pin.sym} 1140 1950 0 0 {name=l203 lab=f_low_x}
C {lab_pin.sym} 1140 1920 0 0 {name=l204 lab=vss}
C {nfet.sym} 1680 1920 0 0 {name=N52 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1700 1890 0 0 {name=l205 lab=f_low_x}
C {lab_pin.sym} 1660 1920 0 0 {name=l206 lab=f_first}
C {lab_pin.sym} 1700 1950 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1700 1920 0 0 {name=l208 lab=vss}
C {pfet.sym} 2240 1920 0 0 {name=N53 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 1890 0 0 {name=l209 lab=f_low}
C {lab_pin.sym} 2220 1920 0 0 {name=l210 lab=f_low_b}
C {lab_pin.sym} 2260 1950 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2260 1920 0 0 {name=l212 lab=vdd}
C {nfet.sym} 2800 1920 0 0 {name=N54 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 1890 0 0 {name=l213 lab=f_low}
C {lab_pin.sym} 2780 1920 0 0 {name=l214 lab=f_low_b}
C {lab_pin.sym} 2820 1950 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2820 1920 0 0 {name=l216 lab=vss}
C {pfet.sym} 0 2160 0 0 {name=N55 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2130 0 0 {name=l217 lab=f_low_b}
C {lab_pin.sym} -20 2160 0 0 {name=l218 lab=f_low}
C {lab_pin.sym} 20 2190 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l220 lab=vdd}
C {nfet.sym} 560 2160 0 0 {name=N56 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2130 0 0 {name=l221 lab=f_low_b}
C {lab_pin.sym} 540 2160 0 0 {name=l222 lab=f_low}
C {lab_pin.sym} 580 2190 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 580 2160 0 0 {name=l224 lab=vss}
C {nfet.sym} 1120 2160 0 0 {name=N57 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1140 2130 0 0 {name=l225 lab=f_low}
C {lab_pin.sym} 1100 2160 0 0 {name=l226 lab=det_rst}
C {lab_pin.sym} 1140 2190 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1140 2160 0 0 {name=l228 lab=vss}
C {pfet.sym} 1680 2160 0 0 {name=N58 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 2130 0 0 {name=l229 lab=f_second}
C {lab_pin.sym} 1660 2160 0 0 {name=l230 lab=f_cb}
C {lab_pin.sym} 1700 2190 0 0 {name=l231 lab=f_second_x}
C {lab_pin.sym} 1700 2160 0 0 {name=l232 lab=vdd}
C {pfet.sym} 2240 2160 0 0 {name=N59 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2260 2130 0 0 {name=l233 lab=f_second_x}
C {lab_pin.sym} 2220 2160 0 0 {name=l234 lab=f_low_b}
C {lab_pin.sym} 2260 2190 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2260 2160 0 0 {name=l236 lab=vdd}
C {pfet.sym} 2800 2160 0 0 {name=N60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 2130 0 0 {name=l237 lab=f_second_b}
C {lab_pin.sym} 2780 2160 0 0 {name=l238 lab=f_second}
C {lab_pin.sym} 2820 2190 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2820 2160 0 0 {name=l240 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=N61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l241 lab=f_second_b}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=f_second}
C {lab_pin.sym} 20 2430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vss}
C {pfet.sym} 560 2400 0 0 {name=N62 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2370 0 0 {name=l245 lab=f_second}
C {lab_pin.sym} 540 2400 0 0 {name=l246 lab=f_second_b}
C {lab_pin.sym} 580 2430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l248 lab=vdd}
C {nfet.sym} 1120 2400 0 0 {name=N63 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 2370 0 0 {name=l249 lab=f_second}
C {lab_pin.sym} 1100 2400 0 0 {name=l250 lab=f_second_b}
C {lab_pin.sym} 1140 2430 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1140 2400 0 0 {name=l252 lab=vss}
C {nfet.sym} 1680 2400 0 0 {name=N64 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1700 2370 0 0 {name=l253 lab=f_second}
C {lab_pin.sym} 1660 2400 0 0 {name=l254 lab=det_rst}
C {lab_pin.sym} 1700 2430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1700 2400 0 0 {name=l256 lab=vss}
C {pfet.sym} 2240 2400 0 0 {name=N65 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 2370 0 0 {name=l257 lab=rise_idle}
C {lab_pin.sym} 2220 2400 0 0 {name=l258 lab=r_first}
C {lab_pin.sym} 2260 2430 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2260 2400 0 0 {name=l260 lab=vdd}
T {1 fin: both first edges seen ends the rising pulses} 2300 2440 0 0 0.15 0.15 {}
C {pfet.sym} 2800 2400 0 0 {name=N66 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 2370 0 0 {name=l261 lab=rise_idle}
C {lab_pin.sym} 2780 2400 0 0 {name=l262 lab=f_first}
C {lab_pin.sym} 2820 2430 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2820 2400 0 0 {name=l264 lab=vdd}
C {nfet.sym} 0 2640 0 0 {name=N67 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2610 0 0 {name=l265 lab=rise_idle}
C {lab_pin.sym} -20 2640 0 0 {name=l266 lab=r_first}
C {lab_pin.sym} 20 2670 0 0 {name=l267 lab=rise_idle_x}
C {lab_pin.sym} 20 2640 0 0 {name=l268 lab=vss}
C {nfet.sym} 560 2640 0 0 {name=N68 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2610 0 0 {name=l269 lab=rise_idle_x}
C {lab_pin.sym} 540 2640 0 0 {name=l270 lab=f_first}
C {lab_pin.sym} 580 2670 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 580 2640 0 0 {name=l272 lab=vss}
C {cap.sym} 1120 2640 0 0 {name=CRISE value=2f}
C {lab_pin.sym} 1120 2610 0 0 {name=l273 lab=rise_idle}
C {lab_pin.sym} 1120 2670 0 0 {name=l274 lab=vss}
T {2 fF: reset tail near 60 ps at tt, outlasts the AOI edges} 1180 2680 0 0 0.15 0.15 {}
C {pfet.sym} 1680 2640 0 0 {name=N69 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 2610 0 0 {name=l275 lab=fall_idle}
C {lab_pin.sym} 1660 2640 0 0 {name=l276 lab=r_second}
C {lab_pin.sym} 1700 2670 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1700 2640 0 0 {name=l278 lab=vdd}
C {pfet.sym} 2240 2640 0 0 {name=N70 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 2610 0 0 {name=l279 lab=fall_idle}
C {lab_pin.sym} 2220 2640 0 0 {name=l280 lab=f_second}
C {lab_pin.sym} 2260 2670 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 2260 2640 0 0 {name=l282 lab=vdd}
C {nfet.sym} 2800 2640 0 0 {name=N71 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 2610 0 0 {name=l283 lab=fall_idle}
C {lab_pin.sym} 2780 2640 0 0 {name=l284 lab=r_second}
C {lab_pin.sym} 2820 2670 0 0 {name=l285 lab=fall_idle_x}
C {lab_pin.sym} 2820 2640 0 0 {name=l286 lab=vss}
C {nfet.sym} 0 2880 0 0 {name=N72 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2850 0 0 {name=l287 lab=fall_idle_x}
C {lab_pin.sym} -20 2880 0 0 {name=l288 lab=f_second}
C {lab_pin.sym} 20 2910 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 20 2880 0 0 {name=l290 lab=vss}
C {cap.sym} 560 2880 0 0 {name=CFALL value=2f}
C {lab_pin.sym} 560 2850 0 0 {name=l291 lab=fall_idle}
C {lab_pin.sym} 560 2910 0 0 {name=l292 lab=vss}
C {nfet.sym} 1120 2880 0 0 {name=N73 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1140 2850 0 0 {name=l293 lab=up_m_b}
C {lab_pin.sym} 1100 2880 0 0 {name=l294 lab=r_first}
C {lab_pin.sym} 1140 2910 0 0 {name=l295 lab=up_a}
C {lab_pin.sym} 1140 2880 0 0 {name=l296 lab=vss}
T {2 fin AOI: main up is ref first or fb second} 1180 2920 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2880 0 0 {name=N74 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 2850 0 0 {name=l297 lab=up_a}
C {lab_pin.sym} 1660 2880 0 0 {name=l298 lab=rise_idle}
C {lab_pin.sym} 1700 2910 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1700 2880 0 0 {name=l300 lab=vss}
C {nfet.sym} 2240 2880 0 0 {name=N75 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 2850 0 0 {name=l301 lab=up_m_b}
C {lab_pin.sym} 2220 2880 0 0 {name=l302 lab=f_second}
C {lab_pin.sym} 2260 2910 0 0 {name=l303 lab=up_b}
C {lab_pin.sym} 2260 2880 0 0 {name=l304 lab=vss}
C {nfet.sym} 2800 2880 0 0 {name=N76 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 2850 0 0 {name=l305 lab=up_b}
C {lab_pin.sym} 2780 2880 0 0 {name=l306 lab=fall_idle}
C {lab_pin.sym} 2820 2910 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2820 2880 0 0 {name=l308 lab=vss}
C {pfet.sym} 0 3120 0 0 {name=N77 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 3090 0 0 {name=l309 lab=up_m_b}
C {lab_pin.sym} -20 3120 0 0 {name=l310 lab=r_first}
C {lab_pin.sym} 20 3150 0 0 {name=l311 lab=up_c}
C {lab_pin.sym} 20 3120 0 0 {name=l312 lab=vdd}
C {pfet.sym} 560 3120 0 0 {name=N78 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 3090 0 0 {name=l313 lab=up_m_b}
C {lab_pin.sym} 540 3120 0 0 {name=l314 lab=rise_idle}
C {lab_pin.sym} 580 3150 0 0 {name=l315 lab=up_c}
C {lab_pin.sym} 580 3120 0 0 {name=l316 lab=vdd}
C {pfet.sym} 1120 3120 0 0 {name=N79 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 3090 0 0 {name=l317 lab=up_c}
C {lab_pin.sym} 1100 3120 0 0 {name=l318 lab=f_second}
C {lab_pin.sym} 1140 3150 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1140 3120 0 0 {name=l320 lab=vdd}
C {pfet.sym} 1680 3120 0 0 {name=N80 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 3090 0 0 {name=l321 lab=up_c}
C {lab_pin.sym} 1660 3120 0 0 {name=l322 lab=fall_idle}
C {lab_pin.sym} 1700 3150 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1700 3120 0 0 {name=l324 lab=vdd}
C {pfet.sym} 2240 3120 0 0 {name=N81 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2260 3090 0 0 {name=l325 lab=up_m}
C {lab_pin.sym} 2220 3120 0 0 {name=l326 lab=up_m_b}
C {lab_pin.sym} 2260 3150 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 2260 3120 0 0 {name=l328 lab=vdd}
T {2 fin: drives the pump's up inverter} 2300 3160 0 0 0.15 0.15 {}
C {nfet.sym} 2800 3120 0 0 {name=N82 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 3090 0 0 {name=l329 lab=up_m}
C {lab_pin.sym} 2780 3120 0 0 {name=l330 lab=up_m_b}
C {lab_pin.sym} 2820 3150 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 2820 3120 0 0 {name=l332 lab=vss}
C {cap.sym} 0 3360 0 0 {name=CBAL value=0.5f}
C {lab_pin.sym} 0 3330 0 0 {name=l333 lab=up_m_b}
C {lab_pin.sym} 0 3390 0 0 {name=l334 lab=vss}
T {0.5 fF: stands in for the two replica inverters on dn_m_b, so up and down edges match} 60 3400 0 0 0.15 0.15 {}
C {nfet.sym} 560 3360 0 0 {name=N83 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 3330 0 0 {name=l335 lab=dn_m_b}
C {lab_pin.sym} 540 3360 0 0 {name=l336 lab=f_first}
C {lab_pin.sym} 580 3390 0 0 {name=l337 lab=dn_a}
C {lab_pin.sym} 580 3360 0 0 {name=l338 lab=vss}
T {2 fin AOI: main down is fb first or ref second} 620 3400 0 0 0.15 0.15 {}
C {nfet.sym} 1120 3360 0 0 {name=N84 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1140 3330 0 0 {name=l339 lab=dn_a}
C {lab_pin.sym} 1100 3360 0 0 {name=l340 lab=rise_idle}
C {lab_pin.sym} 1140 3390 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1140 3360 0 0 {name=l342 lab=vss}
C {nfet.sym} 1680 3360 0 0 {name=N85 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 3330 0 0 {name=l343 lab=dn_m_b}
C {lab_pin.sym} 1660 3360 0 0 {name=l344 lab=r_second}
C {lab_pin.sym} 1700 3390 0 0 {name=l345 lab=dn_b}
C {lab_pin.sym} 1700 3360 0 0 {name=l346 lab=vss}
C {nfet.sym} 2240 3360 0 0 {name=N86 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 3330 0 0 {name=l347 lab=dn_b}
C {lab_pin.sym} 2220 3360 0 0 {name=l348 lab=fall_idle}
C {lab_pin.sym} 2260 3390 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 2260 3360 0 0 {name=l350 lab=vss}
C {pfet.sym} 2800 3360 0 0 {name=N87 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2820 3330 0 0 {name=l351 lab=dn_m_b}
C {lab_pin.sym} 2780 3360 0 0 {name=l352 lab=f_first}
C {lab_pin.sym} 2820 3390 0 0 {name=l353 lab=dn_c}
C {lab_pin.sym} 2820 3360 0 0 {name=l354 lab=vdd}
C {pfet.sym} 0 3600 0 0 {name=N88 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 3570 0 0 {name=l355 lab=dn_m_b}
C {lab_pin.sym} -20 3600 0 0 {name=l356 lab=rise_idle}
C {lab_pin.sym} 20 3630 0 0 {name=l357 lab=dn_c}
C {lab_pin.sym} 20 3600 0 0 {name=l358 lab=vdd}
C {pfet.sym} 560 3600 0 0 {name=N89 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 3570 0 0 {name=l359 lab=dn_c}
C {lab_pin.sym} 540 3600 0 0 {name=l360 lab=r_second}
C {lab_pin.sym} 580 3630 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l362 lab=vdd}
C {pfet.sym} 1120 3600 0 0 {name=N90 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 3570 0 0 {name=l363 lab=dn_c}
C {lab_pin.sym} 1100 3600 0 0 {name=l364 lab=fall_idle}
C {lab_pin.sym} 1140 3630 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1140 3600 0 0 {name=l366 lab=vdd}
C {pfet.sym} 1680 3600 0 0 {name=N91 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 3570 0 0 {name=l367 lab=dn_m}
C {lab_pin.sym} 1660 3600 0 0 {name=l368 lab=dn_m_b}
C {lab_pin.sym} 1700 3630 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1700 3600 0 0 {name=l370 lab=vdd}
T {2 fin: drives the pump's down switches} 1740 3640 0 0 0.15 0.15 {}
C {nfet.sym} 2240 3600 0 0 {name=N92 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 3570 0 0 {name=l371 lab=dn_m}
C {lab_pin.sym} 2220 3600 0 0 {name=l372 lab=dn_m_b}
C {lab_pin.sym} 2260 3630 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 2260 3600 0 0 {name=l374 lab=vss}
C {pfet.sym} 2800 3600 0 0 {name=N93 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2820 3570 0 0 {name=l375 lab=up_r}
C {lab_pin.sym} 2780 3600 0 0 {name=l376 lab=dn_m_b}
C {lab_pin.sym} 2820 3630 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 2820 3600 0 0 {name=l378 lab=vdd}
T {2 fin: replica takes the main down pulse on both switches} 2860 3640 0 0 0.15 0.15 {}
C {nfet.sym} 0 3840 0 0 {name=N94 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 3810 0 0 {name=l379 lab=up_r}
C {lab_pin.sym} -20 3840 0 0 {name=l380 lab=dn_m_b}
C {lab_pin.sym} 20 3870 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 20 3840 0 0 {name=l382 lab=vss}
C {pfet.sym} 560 3840 0 0 {name=N95 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 3810 0 0 {name=l383 lab=dn_r}
C {lab_pin.sym} 540 3840 0 0 {name=l384 lab=dn_m_b}
C {lab_pin.sym} 580 3870 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 580 3840 0 0 {name=l386 lab=vdd}
C {nfet.sym} 1120 3840 0 0 {name=N96 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1140 3810 0 0 {name=l387 lab=dn_r}
C {lab_pin.sym} 1100 3840 0 0 {name=l388 lab=dn_m_b}
C {lab_pin.sym} 1140 3870 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1140 3840 0 0 {name=l390 lab=vss}
C {wire.sym} 0 4180 0 0 {name=CW1}
C {lab_pin.sym} 0 4180 0 0 {name=l391 lab=det_rstb}
C {wire.sym} 120 4180 0 0 {name=CW2}
C {lab_pin.sym} 120 4180 0 0 {name=l392 lab=r_cb}
C {wire.sym} 240 4180 0 0 {name=CW3}
C {lab_pin.sym} 240 4180 0 0 {name=l393 lab=r_arm_b}
C {wire.sym} 360 4180 0 0 {name=CW4}
C {lab_pin.sym} 360 4180 0 0 {name=l394 lab=r_arm_x}
C {wire.sym} 480 4180 0 0 {name=CW5}
C {lab_pin.sym} 480 4180 0 0 {name=l395 lab=r_arm_y}
C {wire.sym} 600 4180 0 0 {name=CW6}
C {lab_pin.sym} 600 4180 0 0 {name=l396 lab=r_arm}
C {wire.sym} 720 4180 0 0 {name=CW7}
C {lab_pin.sym} 720 4180 0 0 {name=l397 lab=r_first}
C {wire.sym} 840 4180 0 0 {name=CW8}
C {lab_pin.sym} 840 4180 0 0 {name=l398 lab=r_first_x}
C {wire.sym} 960 4180 0 0 {name=CW9}
C {lab_pin.sym} 960 4180 0 0 {name=l399 lab=r_first_b}
C {wire.sym} 1080 4180 0 0 {name=CW10}
C {lab_pin.sym} 1080 4180 0 0 {name=l400 lab=r_low_b}
C {wire.sym} 1200 4180 0 0 {name=CW11}
C {lab_pin.sym} 1200 4180 0 0 {name=l401 lab=r_low_x}
C {wire.sym} 1320 4180 0 0 {name=CW12}
C {lab_pin.sym} 1320 4180 0 0 {name=l402 lab=r_low}
C {wire.sym} 0 4260 0 0 {name=CW13}
C {lab_pin.sym} 0 4260 0 0 {name=l403 lab=r_second}
C {wire.sym} 120 4260 0 0 {name=CW14}
C {lab_pin.sym} 120 4260 0 0 {name=l404 lab=r_second_x}
C {wire.sym} 240 4260 0 0 {name=CW15}
C {lab_pin.sym} 240 4260 0 0 {name=l405 lab=r_second_b}
C {wire.sym} 360 4260 0 0 {name=CW16}
C {lab_pin.sym} 360 4260 0 0 {name=l406 lab=f_cb}
C {wire.sym} 480 4260 0 0 {name=CW17}
C {lab_pin.sym} 480 4260 0 0 {name=l407 lab=f_arm_b}
C {wire.sym} 600 4260 0 0 {name=CW18}
C {lab_pin.sym} 600 4260 0 0 {name=l408 lab=f_arm_x}
C {wire.sym} 720 4260 0 0 {name=CW19}
C {lab_pin.sym} 720 4260 0 0 {name=l409 lab=f_arm_y}
C {wire.sym} 840 4260 0 0 {name=CW20}
C {lab_pin.sym} 840 4260 0 0 {name=l410 lab=f_arm}
C {wire.sym} 960 4260 0 0 {name=CW21}
C {lab_pin.sym} 960 4260 0 0 {name=l411 lab=f_first}
C {wire.sym} 1080 4260 0 0 {name=CW22}
C {lab_pin.sym} 1080 4260 0 0 {name=l412 lab=f_first_x}
C {wire.sym} 1200 4260 0 0 {name=CW23}
C {lab_pin.sym} 1200 4260 0 0 {name=l413 lab=f_first_b}
C {wire.sym} 1320 4260 0 0 {name=CW24}
C {lab_pin.sym} 1320 4260 0 0 {name=l414 lab=f_low_b}
C {wire.sym} 0 4340 0 0 {name=CW25}
C {lab_pin.sym} 0 4340 0 0 {name=l415 lab=f_low_x}
C {wire.sym} 120 4340 0 0 {name=CW26}
C {lab_pin.sym} 120 4340 0 0 {name=l416 lab=f_low}
C {wire.sym} 240 4340 0 0 {name=CW27}
C {lab_pin.sym} 240 4340 0 0 {name=l417 lab=f_second}
C {wire.sym} 360 4340 0 0 {name=CW28}
C {lab_pin.sym} 360 4340 0 0 {name=l418 lab=f_second_x}
C {wire.sym} 480 4340 0 0 {name=CW29}
C {lab_pin.sym} 480 4340 0 0 {name=l419 lab=f_second_b}
C {wire.sym} 600 4340 0 0 {name=CW30}
C {lab_pin.sym} 600 4340 0 0 {name=l420 lab=rise_idle}
C {wire.sym} 720 4340 0 0 {name=CW31}
C {lab_pin.sym} 720 4340 0 0 {name=l421 lab=rise_idle_x}
C {wire.sym} 840 4340 0 0 {name=CW32}
C {lab_pin.sym} 840 4340 0 0 {name=l422 lab=fall_idle}
C {wire.sym} 960 4340 0 0 {name=CW33}
C {lab_pin.sym} 960 4340 0 0 {name=l423 lab=fall_idle_x}
C {wire.sym} 1080 4340 0 0 {name=CW34}
C {lab_pin.sym} 1080 4340 0 0 {name=l424 lab=up_m_b}
C {wire.sym} 1200 4340 0 0 {name=CW35}
C {lab_pin.sym} 1200 4340 0 0 {name=l425 lab=up_a}
C {wire.sym} 1320 4340 0 0 {name=CW36}
C {lab_pin.sym} 1320 4340 0 0 {name=l426 lab=up_b}
C {wire.sym} 0 4420 0 0 {name=CW37}
C {lab_pin.sym} 0 4420 0 0 {name=l427 lab=up_c}
C {wire.sym} 120 4420 0 0 {name=CW38}
C {lab_pin.sym} 120 4420 0 0 {name=l428 lab=up_m}
C {wire.sym} 240 4420 0 0 {name=CW39}
C {lab_pin.sym} 240 4420 0 0 {name=l429 lab=dn_m_b}
C {wire.sym} 360 4420 0 0 {name=CW40}
C {lab_pin.sym} 360 4420 0 0 {name=l430 lab=dn_a}
C {wire.sym} 480 4420 0 0 {name=CW41}
C {lab_pin.sym} 480 4420 0 0 {name=l431 lab=dn_b}
C {wire.sym} 600 4420 0 0 {name=CW42}
C {lab_pin.sym} 600 4420 0 0 {name=l432 lab=dn_c}
C {wire.sym} 720 4420 0 0 {name=CW43}
C {lab_pin.sym} 720 4420 0 0 {name=l433 lab=dn_m}
C {wire.sym} 840 4420 0 0 {name=CW44}
C {lab_pin.sym} 840 4420 0 0 {name=l434 lab=up_r}
C {wire.sym} 960 4420 0 0 {name=CW45}
C {lab_pin.sym} 960 4420 0 0 {name=l435 lab=dn_r}
C {pfet.sym} 0 6840 0 0 {name=N97 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 6810 0 0 {name=l601 lab=f_cb}
C {lab_pin.sym} -20 6840 0 0 {name=l602 lab=ofs_enb}
C {lab_pin.sym} 20 6870 0 0 {name=l603 lab=f_y}
C {lab_pin.sym} 20 6840 0 0 {name=l604 lab=vdd}
T {2 fin select: fb or the copy, one inverter of load on fb as before} 60 6880 0 0 0.15 0.15 {}
C {pfet.sym} 560 6840 0 0 {name=N98 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 6810 0 0 {name=l605 lab=f_y}
C {lab_pin.sym} 540 6840 0 0 {name=l606 lab=refc}
C {lab_pin.sym} 580 6870 0 0 {name=l607 lab=vdd}
C {lab_pin.sym} 580 6840 0 0 {name=l608 lab=vdd}
C {pfet.sym} 1120 6840 0 0 {name=N99 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 6810 0 0 {name=l609 lab=f_y}
C {lab_pin.sym} 1100 6840 0 0 {name=l610 lab=ofs_en}
C {lab_pin.sym} 1140 6870 0 0 {name=l611 lab=vdd}
C {lab_pin.sym} 1140 6840 0 0 {name=l612 lab=vdd}
C {nfet.sym} 1680 6840 0 0 {name=N100 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 6810 0 0 {name=l613 lab=f_x1}
C {lab_pin.sym} 1660 6840 0 0 {name=l614 lab=ofs_enb}
C {lab_pin.sym} 1700 6870 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 1700 6840 0 0 {name=l616 lab=vss}
C {nfet.sym} 2240 6840 0 0 {name=N101 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 6810 0 0 {name=l617 lab=f_cb}
C {lab_pin.sym} 2220 6840 0 0 {name=l618 lab=refc}
C {lab_pin.sym} 2260 6870 0 0 {name=l619 lab=f_x2}
C {lab_pin.sym} 2260 6840 0 0 {name=l620 lab=vss}
C {nfet.sym} 2800 6840 0 0 {name=N102 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 6810 0 0 {name=l621 lab=f_x2}
C {lab_pin.sym} 2780 6840 0 0 {name=l622 lab=ofs_en}
C {lab_pin.sym} 2820 6870 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 2820 6840 0 0 {name=l624 lab=vss}
C {pfet.sym} 0 7080 0 0 {name=N103 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 7050 0 0 {name=l625 lab=ofs_enb}
C {lab_pin.sym} -20 7080 0 0 {name=l626 lab=ofs_en}
C {lab_pin.sym} 20 7110 0 0 {name=l627 lab=vdd}
C {lab_pin.sym} 20 7080 0 0 {name=l628 lab=vdd}
T {1 fin: static control} 60 7120 0 0 0.15 0.15 {}
C {nfet.sym} 560 7080 0 0 {name=N104 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 7050 0 0 {name=l629 lab=ofs_enb}
C {lab_pin.sym} 540 7080 0 0 {name=l630 lab=ofs_en}
C {lab_pin.sym} 580 7110 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 580 7080 0 0 {name=l632 lab=vss}
C {pfet.sym} 1120 7080 0 0 {name=N105 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 7050 0 0 {name=l633 lab=cp_a}
C {lab_pin.sym} 1100 7080 0 0 {name=l634 lab=cp_p}
C {lab_pin.sym} 1140 7110 0 0 {name=l635 lab=vdd}
C {lab_pin.sym} 1140 7080 0 0 {name=l636 lab=vdd}
T {1 fin: copy of the prescaler's q2b inverter} 1180 7120 0 0 0.15 0.15 {}
C {nfet.sym} 1680 7080 0 0 {name=N106 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 7050 0 0 {name=l637 lab=cp_a}
C {lab_pin.sym} 1660 7080 0 0 {name=l638 lab=cp_p}
C {lab_pin.sym} 1700 7110 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 1700 7080 0 0 {name=l640 lab=vss}
C {pfet.sym} 2240 7080 0 0 {name=N107 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2260 7050 0 0 {name=l641 lab=cp_b}
C {lab_pin.sym} 2220 7080 0 0 {name=l642 lab=cp_a}
C {lab_pin.sym} 2260 7110 0 0 {name=l643 lab=vdd}
C {lab_pin.sym} 2260 7080 0 0 {name=l644 lab=vdd}
T {2 fin: copy of the pck buffer} 2300 7120 0 0 0.15 0.15 {}
C {nfet.sym} 2800 7080 0 0 {name=N108 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 7050 0 0 {name=l645 lab=cp_b}
C {lab_pin.sym} 2780 7080 0 0 {name=l646 lab=cp_a}
C {lab_pin.sym} 2820 7110 0 0 {name=l647 lab=vss}
C {lab_pin.sym} 2820 7080 0 0 {name=l648 lab=vss}
C {nfet.sym} 0 7320 0 0 {name=N109 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 7290 0 0 {name=l649 lab=vss}
C {lab_pin.sym} -20 7320 0 0 {name=l650 lab=cp_b}
C {lab_pin.sym} 20 7350 0 0 {name=l651 lab=vss}
C {lab_pin.sym} 20 7320 0 0 {name=l652 lab=vss}
T {8 + 8 fin gates: the load of the counters' clocked gates on pck} 60 7360 0 0 0.15 0.15 {}
C {pfet.sym} 560 7320 0 0 {name=N110 model=pmos_lvt nfin=8}
C {lab_pin.sym} 580 7290 0 0 {name=l653 lab=vdd}
C {lab_pin.sym} 540 7320 0 0 {name=l654 lab=cp_b}
C {lab_pin.sym} 580 7350 0 0 {name=l655 lab=vdd}
C {lab_pin.sym} 580 7320 0 0 {name=l656 lab=vdd}
C {nfet.sym} 1120 7320 0 0 {name=N111 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 7290 0 0 {name=l657 lab=cp_s}
C {lab_pin.sym} 1100 7320 0 0 {name=l658 lab=vdd}
C {lab_pin.sym} 1140 7350 0 0 {name=l659 lab=cp_b}
C {lab_pin.sym} 1140 7320 0 0 {name=l660 lab=vss}
T {1 fin pass gate: copy of the feedback flop's slave gate, held on} 1180 7360 0 0 0.15 0.15 {}
C {pfet.sym} 1680 7320 0 0 {name=N112 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 7290 0 0 {name=l661 lab=cp_s}
C {lab_pin.sym} 1660 7320 0 0 {name=l662 lab=vss}
C {lab_pin.sym} 1700 7350 0 0 {name=l663 lab=cp_b}
C {lab_pin.sym} 1700 7320 0 0 {name=l664 lab=vdd}
C {pfet.sym} 2240 7320 0 0 {name=N113 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 7290 0 0 {name=l665 lab=cp_r}
C {lab_pin.sym} 2220 7320 0 0 {name=l666 lab=ofs_enb}
C {lab_pin.sym} 2260 7350 0 0 {name=l667 lab=vdd}
C {lab_pin.sym} 2260 7320 0 0 {name=l668 lab=vdd}
T {1 fin NOR: copy of the feedback flop's output gate, ofs_enb in place of rst holds refc high} 2300 7360 0 0 0.15 0.15 {}
C {pfet.sym} 2800 7320 0 0 {name=N114 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 7290 0 0 {name=l669 lab=cp_q}
C {lab_pin.sym} 2780 7320 0 0 {name=l670 lab=cp_s}
C {lab_pin.sym} 2820 7350 0 0 {name=l671 lab=cp_r}
C {lab_pin.sym} 2820 7320 0 0 {name=l672 lab=vdd}
C {nfet.sym} 0 7560 0 0 {name=N115 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 7530 0 0 {name=l673 lab=cp_q}
C {lab_pin.sym} -20 7560 0 0 {name=l674 lab=cp_s}
C {lab_pin.sym} 20 7590 0 0 {name=l675 lab=vss}
C {lab_pin.sym} 20 7560 0 0 {name=l676 lab=vss}
C {nfet.sym} 560 7560 0 0 {name=N116 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 7530 0 0 {name=l677 lab=cp_q}
C {lab_pin.sym} 540 7560 0 0 {name=l678 lab=ofs_enb}
C {lab_pin.sym} 580 7590 0 0 {name=l679 lab=vss}
C {lab_pin.sym} 580 7560 0 0 {name=l680 lab=vss}
C {pfet.sym} 1120 7560 0 0 {name=N117 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 7530 0 0 {name=l681 lab=refc}
C {lab_pin.sym} 1100 7560 0 0 {name=l682 lab=cp_q}
C {lab_pin.sym} 1140 7590 0 0 {name=l683 lab=vdd}
C {lab_pin.sym} 1140 7560 0 0 {name=l684 lab=vdd}
T {2 fin: copy of the fb output inverter} 1180 7600 0 0 0.15 0.15 {}
C {nfet.sym} 1680 7560 0 0 {name=N118 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 7530 0 0 {name=l685 lab=refc}
C {lab_pin.sym} 1660 7560 0 0 {name=l686 lab=cp_q}
C {lab_pin.sym} 1700 7590 0 0 {name=l687 lab=vss}
C {lab_pin.sym} 1700 7560 0 0 {name=l688 lab=vss}
C {wire.sym} 0 9100 0 0 {name=CW46}
C {lab_pin.sym} 0 9100 0 0 {name=l846 lab=f_y}
C {wire.sym} 120 9100 0 0 {name=CW47}
C {lab_pin.sym} 120 9100 0 0 {name=l847 lab=f_x1}
C {wire.sym} 240 9100 0 0 {name=CW48}
C {lab_pin.sym} 240 9100 0 0 {name=l848 lab=f_x2}
C {wire.sym} 360 9100 0 0 {name=CW49}
C {lab_pin.sym} 360 9100 0 0 {name=l849 lab=ofs_enb}
C {wire.sym} 480 9100 0 0 {name=CW50}
C {lab_pin.sym} 480 9100 0 0 {name=l850 lab=cp_a}
C {wire.sym} 600 9100 0 0 {name=CW51}
C {lab_pin.sym} 600 9100 0 0 {name=l851 lab=cp_b}
C {wire.sym} 720 9100 0 0 {name=CW52}
C {lab_pin.sym} 720 9100 0 0 {name=l852 lab=cp_s}
C {wire.sym} 840 9100 0 0 {name=CW53}
C {lab_pin.sym} 840 9100 0 0 {name=l853 lab=cp_r}
C {wire.sym} 960 9100 0 0 {name=CW54}
C {lab_pin.sym} 960 9100 0 0 {name=l854 lab=cp_q}
C {wire.sym} 1080 9100 0 0 {name=CW55}
C {lab_pin.sym} 1080 9100 0 0 {name=l855 lab=refc}
C {pfet.sym} 0 8400 0 0 {name=N119 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 8370 0 0 {name=l901 lab=cp_y}
C {lab_pin.sym} -20 8400 0 0 {name=l902 lab=ref}
C {lab_pin.sym} 20 8430 0 0 {name=l903 lab=vdd}
C {lab_pin.sym} 20 8400 0 0 {name=l904 lab=vdd}
T {Copy of the prescaler's F2 evaluate stage, ref as its clock: 2 fin precharge} 60 8440 0 0 0.15 0.15 {}
C {nfet.sym} 560 8400 0 0 {name=N120 model=nmos_lvt nfin=3}
C {lab_pin.sym} 580 8370 0 0 {name=l905 lab=cp_y}
C {lab_pin.sym} 540 8400 0 0 {name=l906 lab=ofs_en}
C {lab_pin.sym} 580 8430 0 0 {name=l907 lab=cp_yx}
C {lab_pin.sym} 580 8400 0 0 {name=l908 lab=vss}
T {3 fin stack as in F2. ofs_en stands for the sampled data, so the copy is held like the prescaler in reset} 620 8440 0 0 0.15 0.15 {}
C {nfet.sym} 1120 8400 0 0 {name=N121 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1140 8370 0 0 {name=l909 lab=cp_yx}
C {lab_pin.sym} 1100 8400 0 0 {name=l910 lab=ref}
C {lab_pin.sym} 1140 8430 0 0 {name=l911 lab=vss}
C {lab_pin.sym} 1140 8400 0 0 {name=l912 lab=vss}
C {pfet.sym} 1680 8400 0 0 {name=N122 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 8370 0 0 {name=l913 lab=cp_p}
C {lab_pin.sym} 1660 8400 0 0 {name=l914 lab=cp_y}
C {lab_pin.sym} 1700 8430 0 0 {name=l915 lab=vdd}
C {lab_pin.sym} 1700 8400 0 0 {name=l916 lab=vdd}
T {Copy of the F2 output stage: 2 fin pull-up, 1 fin stack made static} 1740 8440 0 0 0.15 0.15 {}
C {nfet.sym} 2240 8400 0 0 {name=N123 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 8370 0 0 {name=l917 lab=cp_p}
C {lab_pin.sym} 2220 8400 0 0 {name=l918 lab=cp_y}
C {lab_pin.sym} 2260 8430 0 0 {name=l919 lab=cp_px}
C {lab_pin.sym} 2260 8400 0 0 {name=l920 lab=vss}
C {nfet.sym} 2800 8400 0 0 {name=N124 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 8370 0 0 {name=l921 lab=cp_px}
C {lab_pin.sym} 2780 8400 0 0 {name=l922 lab=vdd}
C {lab_pin.sym} 2820 8430 0 0 {name=l923 lab=vss}
C {lab_pin.sym} 2820 8400 0 0 {name=l924 lab=vss}
C {nfet.sym} 0 8640 0 0 {name=N125 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 8610 0 0 {name=l925 lab=vss}
C {lab_pin.sym} -20 8640 0 0 {name=l926 lab=cp_p}
C {lab_pin.sym} 20 8670 0 0 {name=l927 lab=vss}
C {lab_pin.sym} 20 8640 0 0 {name=l928 lab=vss}
T {2 + 2 fin gates: the F3 input load on q2} 60 8680 0 0 0.15 0.15 {}
C {pfet.sym} 560 8640 0 0 {name=N126 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 8610 0 0 {name=l929 lab=vdd}
C {lab_pin.sym} 540 8640 0 0 {name=l930 lab=cp_p}
C {lab_pin.sym} 580 8670 0 0 {name=l931 lab=vdd}
C {lab_pin.sym} 580 8640 0 0 {name=l932 lab=vdd}
C {wire.sym} 1320 6100 0 0 {name=CW56}
C {lab_pin.sym} 1320 6100 0 0 {name=l1056 lab=cp_y}
C {wire.sym} 1440 6100 0 0 {name=CW57}
C {lab_pin.sym} 1440 6100 0 0 {name=l1057 lab=cp_yx}
C {wire.sym} 1560 6100 0 0 {name=CW58}
C {lab_pin.sym} 1560 6100 0 0 {name=l1058 lab=cp_p}
C {wire.sym} 1680 6100 0 0 {name=CW59}
C {lab_pin.sym} 1680 6100 0 0 {name=l1059 lab=cp_px}
