v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    StrongARM comparator and latch} -400 -340 0 0 0.4 0.4 {}
T {cmp_clk low resets; its rising edge compares. cmp_q = 1 when vm > vr, which is an oscillator faster than the reference.} -400 -280 0 0 0.2 0.2 {}
T {Offset trim: binary arrays beside the input pair, t[5:0] on the vm side and a fixed code of 32 on the vr side, so 32 is no correction and a higher code leans to cmp_q = 1.} -400 -220 0 0 0.2 0.2 {}
T {Only the output that falls in regeneration drives its writer; the writers never both conduct once the outputs have split.} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vr}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cmp_clk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=t4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=t5}
C {opin.sym} -400 440 0 0 {name=p12 lab=cmp_q}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cmp_clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {32 fin: tail, regenerates within about 60 ps of the clock at ss_cold} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt nfin=240}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=vm}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {240 fin: pair sigma 48 mV/sqrt(240) = 3.1 mV} 620 40 0 0 0.15 0.15 {}
C {nfet.sym} 1120 0 0 0 {name=N3 model=nmos_lvt nfin=240}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=dq}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 1140 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1680 0 0 0 {name=N4 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=on}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=op}
C {lab_pin.sym} 1700 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vss}
T {32 fin: latch nmos, offset divided by the pair's gain} 1740 40 0 0 0.15 0.15 {}
C {nfet.sym} 2240 0 0 0 {name=N5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 2260 -30 0 0 {name=l17 lab=op}
C {lab_pin.sym} 2220 0 0 0 {name=l18 lab=on}
C {lab_pin.sym} 2260 30 0 0 {name=l19 lab=dq}
C {lab_pin.sym} 2260 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 2800 0 0 0 {name=N6 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=on}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=op}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vdd}
T {16 fin: latch pmos} 2860 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N7 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=op}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=on}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {pfet.sym} 560 240 0 0 {name=N8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 210 0 0 {name=l29 lab=on}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=cmp_clk}
C {lab_pin.sym} 580 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l32 lab=vdd}
T {4 fin: reset of the outputs} 620 280 0 0 0.15 0.15 {}
C {pfet.sym} 1120 240 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1140 210 0 0 {name=l33 lab=op}
C {lab_pin.sym} 1100 240 0 0 {name=l34 lab=cmp_clk}
C {lab_pin.sym} 1140 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 240 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1680 240 0 0 {name=N10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 210 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 1660 240 0 0 {name=l38 lab=cmp_clk}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 240 0 0 {name=l40 lab=vdd}
T {4 fin: reset of the pair drains, removes memory} 1740 280 0 0 0.15 0.15 {}
C {pfet.sym} 2240 240 0 0 {name=N11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2260 210 0 0 {name=l41 lab=dq}
C {lab_pin.sym} 2220 240 0 0 {name=l42 lab=cmp_clk}
C {lab_pin.sym} 2260 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2260 240 0 0 {name=l44 lab=vdd}
C {pfet.sym} 2800 240 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 210 0 0 {name=l45 lab=set}
C {lab_pin.sym} 2780 240 0 0 {name=l46 lab=on}
C {lab_pin.sym} 2820 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2820 240 0 0 {name=l48 lab=vdd}
T {4:1 nmos:pmos: low switching threshold, ignores the common-mode droop} 2860 280 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=set}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=on}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {pfet.sym} 560 480 0 0 {name=N14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 450 0 0 {name=l53 lab=clr}
C {lab_pin.sym} 540 480 0 0 {name=l54 lab=op}
C {lab_pin.sym} 580 510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1120 480 0 0 {name=N15 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 450 0 0 {name=l57 lab=clr}
C {lab_pin.sym} 1100 480 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1140 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1140 480 0 0 {name=l60 lab=vss}
C {nfet.sym} 1680 480 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 450 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1660 480 0 0 {name=l62 lab=set}
C {lab_pin.sym} 1700 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l64 lab=vss}
T {2 fin: writes the keeper pair over its 1 fin pmos} 1740 520 0 0 0.15 0.15 {}
C {nfet.sym} 2240 480 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 450 0 0 {name=l65 lab=cmp_q}
C {lab_pin.sym} 2220 480 0 0 {name=l66 lab=clr}
C {lab_pin.sym} 2260 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2260 480 0 0 {name=l68 lab=vss}
C {pfet.sym} 2800 480 0 0 {name=N18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 450 0 0 {name=l69 lab=cmp_q}
C {lab_pin.sym} 2780 480 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 2820 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l72 lab=vdd}
T {1 fin keeper pair: holds the decision through reset} 2860 520 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=cmp_q}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
C {pfet.sym} 560 720 0 0 {name=N20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 690 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 540 720 0 0 {name=l78 lab=cmp_q}
C {lab_pin.sym} 580 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1120 720 0 0 {name=N21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 690 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1100 720 0 0 {name=l82 lab=cmp_q}
C {lab_pin.sym} 1140 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1140 720 0 0 {name=l84 lab=vss}
C {wire.sym} 0 1060 0 0 {name=CW1}
C {lab_pin.sym} 0 1060 0 0 {name=l85 lab=tail}
C {wire.sym} 120 1060 0 0 {name=CW2}
C {lab_pin.sym} 120 1060 0 0 {name=l86 lab=dp}
C {wire.sym} 240 1060 0 0 {name=CW3}
C {lab_pin.sym} 240 1060 0 0 {name=l87 lab=dq}
C {wire.sym} 360 1060 0 0 {name=CW4}
C {lab_pin.sym} 360 1060 0 0 {name=l88 lab=on}
C {wire.sym} 480 1060 0 0 {name=CW5}
C {lab_pin.sym} 480 1060 0 0 {name=l89 lab=op}
C {wire.sym} 600 1060 0 0 {name=CW6}
C {lab_pin.sym} 600 1060 0 0 {name=l90 lab=set}
C {wire.sym} 720 1060 0 0 {name=CW7}
C {lab_pin.sym} 720 1060 0 0 {name=l91 lab=clr}
C {wire.sym} 840 1060 0 0 {name=CW8}
C {lab_pin.sym} 840 1060 0 0 {name=l92 lab=qb}
C {wire.sym} 960 1060 0 0 {name=CW9}
C {lab_pin.sym} 960 1060 0 0 {name=l93 lab=cmp_q}
C {nfet.sym} 0 1400 0 0 {name=N22 model=nmos_lvt nfin=5}
C {lab_pin.sym} 20 1370 0 0 {name=l101 lab=dp}
C {lab_pin.sym} -20 1400 0 0 {name=l102 lab=vm}
C {lab_pin.sym} 20 1430 0 0 {name=l103 lab=sm0}
C {lab_pin.sym} 20 1400 0 0 {name=l104 lab=vss}
T {5 fin a bit step, 0.28 to 0.47 mV over corners: a stacked trim fin moves the trip a third as far as a fin of the pair} 60 1440 0 0 0.15 0.15 {}
C {nfet.sym} 560 1400 0 0 {name=N23 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 1370 0 0 {name=l105 lab=sm0}
C {lab_pin.sym} 540 1400 0 0 {name=l106 lab=t0}
C {lab_pin.sym} 580 1430 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 580 1400 0 0 {name=l108 lab=vss}
T {series switch as wide as its device, on the source side so the drain load on dp never changes with the code} 620 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1120 1400 0 0 {name=N24 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1140 1370 0 0 {name=l109 lab=dp}
C {lab_pin.sym} 1100 1400 0 0 {name=l110 lab=vm}
C {lab_pin.sym} 1140 1430 0 0 {name=l111 lab=sm1}
C {lab_pin.sym} 1140 1400 0 0 {name=l112 lab=vss}
C {nfet.sym} 1680 1400 0 0 {name=N25 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1700 1370 0 0 {name=l113 lab=sm1}
C {lab_pin.sym} 1660 1400 0 0 {name=l114 lab=t1}
C {lab_pin.sym} 1700 1430 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 1700 1400 0 0 {name=l116 lab=vss}
C {nfet.sym} 2240 1400 0 0 {name=N26 model=nmos_lvt nfin=20}
C {lab_pin.sym} 2260 1370 0 0 {name=l117 lab=dp}
C {lab_pin.sym} 2220 1400 0 0 {name=l118 lab=vm}
C {lab_pin.sym} 2260 1430 0 0 {name=l119 lab=sm2}
C {lab_pin.sym} 2260 1400 0 0 {name=l120 lab=vss}
C {nfet.sym} 2800 1400 0 0 {name=N27 model=nmos_lvt nfin=20}
C {lab_pin.sym} 2820 1370 0 0 {name=l121 lab=sm2}
C {lab_pin.sym} 2780 1400 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 2820 1430 0 0 {name=l123 lab=tail}
C {lab_pin.sym} 2820 1400 0 0 {name=l124 lab=vss}
C {nfet.sym} 0 1640 0 0 {name=N28 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1610 0 0 {name=l125 lab=dp}
C {lab_pin.sym} -20 1640 0 0 {name=l126 lab=vm}
C {lab_pin.sym} 20 1670 0 0 {name=l127 lab=sm3}
C {lab_pin.sym} 20 1640 0 0 {name=l128 lab=vss}
C {nfet.sym} 560 1640 0 0 {name=N29 model=nmos_lvt nfin=40}
C {lab_pin.sym} 580 1610 0 0 {name=l129 lab=sm3}
C {lab_pin.sym} 540 1640 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 580 1670 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 580 1640 0 0 {name=l132 lab=vss}
C {nfet.sym} 1120 1640 0 0 {name=N30 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1140 1610 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 1100 1640 0 0 {name=l134 lab=vm}
C {lab_pin.sym} 1140 1670 0 0 {name=l135 lab=sm4}
C {lab_pin.sym} 1140 1640 0 0 {name=l136 lab=vss}
C {nfet.sym} 1680 1640 0 0 {name=N31 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1700 1610 0 0 {name=l137 lab=sm4}
C {lab_pin.sym} 1660 1640 0 0 {name=l138 lab=t4}
C {lab_pin.sym} 1700 1670 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 1700 1640 0 0 {name=l140 lab=vss}
C {nfet.sym} 2240 1640 0 0 {name=N32 model=nmos_lvt nfin=160}
C {lab_pin.sym} 2260 1610 0 0 {name=l141 lab=dp}
C {lab_pin.sym} 2220 1640 0 0 {name=l142 lab=vm}
C {lab_pin.sym} 2260 1670 0 0 {name=l143 lab=sm5}
C {lab_pin.sym} 2260 1640 0 0 {name=l144 lab=vss}
C {nfet.sym} 2800 1640 0 0 {name=N33 model=nmos_lvt nfin=160}
C {lab_pin.sym} 2820 1610 0 0 {name=l145 lab=sm5}
C {lab_pin.sym} 2780 1640 0 0 {name=l146 lab=t5}
C {lab_pin.sym} 2820 1670 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 2820 1640 0 0 {name=l148 lab=vss}
C {nfet.sym} 0 1880 0 0 {name=N34 model=nmos_lvt nfin=5}
C {lab_pin.sym} 20 1850 0 0 {name=l149 lab=dq}
C {lab_pin.sym} -20 1880 0 0 {name=l150 lab=vr}
C {lab_pin.sym} 20 1910 0 0 {name=l151 lab=sr0}
C {lab_pin.sym} 20 1880 0 0 {name=l152 lab=vss}
T {vr array: the same devices at a fixed code of 32, so dp and dq carry equal loads} 60 1920 0 0 0.15 0.15 {}
C {nfet.sym} 560 1880 0 0 {name=N35 model=nmos_lvt nfin=5}
C {lab_pin.sym} 580 1850 0 0 {name=l153 lab=sr0}
C {lab_pin.sym} 540 1880 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 580 1910 0 0 {name=l155 lab=tail}
C {lab_pin.sym} 580 1880 0 0 {name=l156 lab=vss}
C {nfet.sym} 1120 1880 0 0 {name=N36 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1140 1850 0 0 {name=l157 lab=dq}
C {lab_pin.sym} 1100 1880 0 0 {name=l158 lab=vr}
C {lab_pin.sym} 1140 1910 0 0 {name=l159 lab=sr1}
C {lab_pin.sym} 1140 1880 0 0 {name=l160 lab=vss}
C {nfet.sym} 1680 1880 0 0 {name=N37 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1700 1850 0 0 {name=l161 lab=sr1}
C {lab_pin.sym} 1660 1880 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1700 1910 0 0 {name=l163 lab=tail}
C {lab_pin.sym} 1700 1880 0 0 {name=l164 lab=vss}
C {nfet.sym} 2240 1880 0 0 {name=N38 model=nmos_lvt nfin=20}
C {lab_pin.sym} 2260 1850 0 0 {name=l165 lab=dq}
C {lab_pin.sym} 2220 1880 0 0 {name=l166 lab=vr}
C {lab_pin.sym} 2260 1910 0 0 {name=l167 lab=sr2}
C {lab_pin.sym} 2260 1880 0 0 {name=l168 lab=vss}
C {nfet.sym} 2800 1880 0 0 {name=N39 model=nmos_lvt nfin=20}
C {lab_pin.sym} 2820 1850 0 0 {name=l169 lab=sr2}
C {lab_pin.sym} 2780 1880 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2820 1910 0 0 {name=l171 lab=tail}
C {lab_pin.sym} 2820 1880 0 0 {name=l172 lab=vss}
C {nfet.sym} 0 2120 0 0 {name=N40 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 2090 0 0 {name=l173 lab=dq}
C {lab_pin.sym} -20 2120 0 0 {name=l174 lab=vr}
C {lab_pin.sym} 20 2150 0 0 {name=l175 lab=sr3}
C {lab_pin.sym} 20 2120 0 0 {name=l176 lab=vss}
C {nfet.sym} 560 2120 0 0 {name=N41 model=nmos_lvt nfin=40}
C {lab_pin.sym} 580 2090 0 0 {name=l177 lab=sr3}
C {lab_pin.sym} 540 2120 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 580 2150 0 0 {name=l179 lab=tail}
C {lab_pin.sym} 580 2120 0 0 {name=l180 lab=vss}
C {nfet.sym} 1120 2120 0 0 {name=N42 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1140 2090 0 0 {name=l181 lab=dq}
C {lab_pin.sym} 1100 2120 0 0 {name=l182 lab=vr}
C {lab_pin.sym} 1140 2150 0 0 {name=l183 lab=sr4}
C {lab_pin.sym} 1140 2120 0 0 {name=l184 lab=vss}
C {nfet.sym} 1680 2120 0 0 {name=N43 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1700 2090 0 0 {name=l185 lab=sr4}
C {lab_pin.sym} 1660 2120 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1700 2150 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 1700 2120 0 0 {name=l188 lab=vss}
C {nfet.sym} 2240 2120 0 0 {name=N44 model=nmos_lvt nfin=160}
C {lab_pin.sym} 2260 2090 0 0 {name=l189 lab=dq}
C {lab_pin.sym} 2220 2120 0 0 {name=l190 lab=vr}
C {lab_pin.sym} 2260 2150 0 0 {name=l191 lab=sr5}
C {lab_pin.sym} 2260 2120 0 0 {name=l192 lab=vss}
C {nfet.sym} 2800 2120 0 0 {name=N45 model=nmos_lvt nfin=160}
C {lab_pin.sym} 2820 2090 0 0 {name=l193 lab=sr5}
C {lab_pin.sym} 2780 2120 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 2820 2150 0 0 {name=l195 lab=tail}
C {lab_pin.sym} 2820 2120 0 0 {name=l196 lab=vss}
C {wire.sym} 1200 1060 0 0 {name=CW10}
C {lab_pin.sym} 1200 1060 0 0 {name=l310 lab=sm0}
C {wire.sym} 1320 1060 0 0 {name=CW11}
C {lab_pin.sym} 1320 1060 0 0 {name=l311 lab=sm1}
C {wire.sym} 1440 1060 0 0 {name=CW12}
C {lab_pin.sym} 1440 1060 0 0 {name=l312 lab=sm2}
C {wire.sym} 1560 1060 0 0 {name=CW13}
C {lab_pin.sym} 1560 1060 0 0 {name=l313 lab=sm3}
C {wire.sym} 1680 1060 0 0 {name=CW14}
C {lab_pin.sym} 1680 1060 0 0 {name=l314 lab=sm4}
C {wire.sym} 1800 1060 0 0 {name=CW15}
C {lab_pin.sym} 1800 1060 0 0 {name=l315 lab=sm5}
C {wire.sym} 1920 1060 0 0 {name=CW16}
C {lab_pin.sym} 1920 1060 0 0 {name=l316 lab=sr0}
C {wire.sym} 1080 1140 0 0 {name=CW17}
C {lab_pin.sym} 1080 1140 0 0 {name=l317 lab=sr1}
C {wire.sym} 1200 1140 0 0 {name=CW18}
C {lab_pin.sym} 1200 1140 0 0 {name=l318 lab=sr2}
C {wire.sym} 1320 1140 0 0 {name=CW19}
C {lab_pin.sym} 1320 1140 0 0 {name=l319 lab=sr3}
C {wire.sym} 1440 1140 0 0 {name=CW20}
C {lab_pin.sym} 1440 1140 0 0 {name=l320 lab=sr4}
C {wire.sym} 1560 1140 0 0 {name=CW21}
C {lab_pin.sym} 1560 1140 0 0 {name=l321 lab=sr5}
