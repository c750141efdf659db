v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow.sch    pulse-swallow P and S counters, retimed feedback} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=pck}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=p0}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=p1}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=p2}
C {ipin.sym} -200 0 0 0 {name=p7 lab=s0}
C {ipin.sym} -200 50 0 0 {name=p8 lab=s1}
C {ipin.sym} -200 100 0 0 {name=p9 lab=s2}
C {ipin.sym} -200 150 0 0 {name=p10 lab=rst}
C {opin.sym} -200 200 0 0 {name=p11 lab=mc}
C {opin.sym} -200 250 0 0 {name=p12 lab=fb}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 160 0 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=pckb}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=pck}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 320 0 0 0 {name=N3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 480 0 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 640 0 0 0 {name=N5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=rstd}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=rstd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {pckb at 2 fin drives 16 clocked gates. rstd lags rstb so the reset load cannot glitch on release} 960 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=pb0}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=p0}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l28 lab=vdd}
C {nfet.sym} 160 120 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 90 0 0 {name=l29 lab=pb0}
C {lab_pin.sym} 140 120 0 0 {name=l30 lab=p0}
C {lab_pin.sym} 180 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l32 lab=vss}
C {pfet.sym} 320 120 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 90 0 0 {name=l33 lab=pb1}
C {lab_pin.sym} 300 120 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 340 150 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 340 120 0 0 {name=l36 lab=vdd}
C {nfet.sym} 480 120 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 90 0 0 {name=l37 lab=pb1}
C {lab_pin.sym} 460 120 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 500 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l40 lab=vss}
C {pfet.sym} 640 120 0 0 {name=N11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 90 0 0 {name=l41 lab=pb2}
C {lab_pin.sym} 620 120 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 660 150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 120 0 0 {name=l44 lab=vdd}
C {nfet.sym} 800 120 0 0 {name=N12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 90 0 0 {name=l45 lab=pb2}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 820 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l48 lab=vss}
C {pfet.sym} 960 120 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 90 0 0 {name=l49 lab=sb1}
C {lab_pin.sym} 940 120 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 980 150 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 120 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1120 120 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 90 0 0 {name=l53 lab=sb1}
C {lab_pin.sym} 1100 120 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 1140 150 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1140 120 0 0 {name=l56 lab=vss}
T {Code inverters at 1 fin on static inputs} 1280 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=N15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 210 0 0 {name=l57 lab=tcb}
C {lab_pin.sym} -20 240 0 0 {name=l58 lab=c2}
C {lab_pin.sym} 20 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l60 lab=vdd}
C {pfet.sym} 160 240 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 210 0 0 {name=l61 lab=tcb}
C {lab_pin.sym} 140 240 0 0 {name=l62 lab=c1}
C {lab_pin.sym} 180 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l64 lab=vdd}
C {nfet.sym} 320 240 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 210 0 0 {name=l65 lab=tcb}
C {lab_pin.sym} 300 240 0 0 {name=l66 lab=c2}
C {lab_pin.sym} 340 270 0 0 {name=l67 lab=t1}
C {lab_pin.sym} 340 240 0 0 {name=l68 lab=vss}
C {nfet.sym} 480 240 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 210 0 0 {name=l69 lab=t1}
C {lab_pin.sym} 460 240 0 0 {name=l70 lab=c1}
C {lab_pin.sym} 500 270 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l72 lab=vss}
C {pfet.sym} 640 240 0 0 {name=N19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 210 0 0 {name=l73 lab=tc}
C {lab_pin.sym} 620 240 0 0 {name=l74 lab=tcb}
C {lab_pin.sym} 660 270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 240 0 0 {name=l76 lab=vdd}
C {nfet.sym} 800 240 0 0 {name=N20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 210 0 0 {name=l77 lab=tc}
C {lab_pin.sym} 780 240 0 0 {name=l78 lab=tcb}
C {lab_pin.sym} 820 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l80 lab=vss}
T {Terminal count tc = c2 c1 at 1 fin, with a whole pck period to settle} 960 230 0 0 0.2 0.2 {}
C {nfet.sym} 0 360 0 0 {name=N21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 330 0 0 {name=l81 lab=d0}
C {lab_pin.sym} -20 360 0 0 {name=l82 lab=tc}
C {lab_pin.sym} 20 390 0 0 {name=l83 lab=u0}
C {lab_pin.sym} 20 360 0 0 {name=l84 lab=vss}
C {nfet.sym} 160 360 0 0 {name=N22 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 330 0 0 {name=l85 lab=u0}
C {lab_pin.sym} 140 360 0 0 {name=l86 lab=p0}
C {lab_pin.sym} 180 390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l88 lab=vss}
C {nfet.sym} 320 360 0 0 {name=N23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 330 0 0 {name=l89 lab=d0}
C {lab_pin.sym} 300 360 0 0 {name=l90 lab=c0}
C {lab_pin.sym} 340 390 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 340 360 0 0 {name=l92 lab=vss}
C {pfet.sym} 480 360 0 0 {name=N24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 330 0 0 {name=l93 lab=v0}
C {lab_pin.sym} 460 360 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 500 390 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 500 360 0 0 {name=l96 lab=vdd}
C {pfet.sym} 640 360 0 0 {name=N25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 330 0 0 {name=l97 lab=d0}
C {lab_pin.sym} 620 360 0 0 {name=l98 lab=tc}
C {lab_pin.sym} 660 390 0 0 {name=l99 lab=v0}
C {lab_pin.sym} 660 360 0 0 {name=l100 lab=vdd}
C {pfet.sym} 800 360 0 0 {name=N26 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 330 0 0 {name=l101 lab=d0}
C {lab_pin.sym} 780 360 0 0 {name=l102 lab=p0}
C {lab_pin.sym} 820 390 0 0 {name=l103 lab=v0}
C {lab_pin.sym} 820 360 0 0 {name=l104 lab=vdd}
T {Next state d0 = not(tc p0 + c0) at 1 fin} 960 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=l105 lab=d1}
C {lab_pin.sym} -20 480 0 0 {name=l106 lab=tc}
C {lab_pin.sym} 20 510 0 0 {name=l107 lab=u1}
C {lab_pin.sym} 20 480 0 0 {name=l108 lab=vss}
C {nfet.sym} 160 480 0 0 {name=N28 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 450 0 0 {name=l109 lab=u1}
C {lab_pin.sym} 140 480 0 0 {name=l110 lab=p1}
C {lab_pin.sym} 180 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l112 lab=vss}
C {nfet.sym} 320 480 0 0 {name=N29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 450 0 0 {name=l113 lab=d1}
C {lab_pin.sym} 300 480 0 0 {name=l114 lab=c1}
C {lab_pin.sym} 340 510 0 0 {name=l115 lab=w1}
C {lab_pin.sym} 340 480 0 0 {name=l116 lab=vss}
C {nfet.sym} 480 480 0 0 {name=N30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 450 0 0 {name=l117 lab=w1}
C {lab_pin.sym} 460 480 0 0 {name=l118 lab=c0}
C {lab_pin.sym} 500 510 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l120 lab=vss}
C {nfet.sym} 640 480 0 0 {name=N31 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 450 0 0 {name=l121 lab=d1}
C {lab_pin.sym} 620 480 0 0 {name=l122 lab=cb1}
C {lab_pin.sym} 660 510 0 0 {name=l123 lab=z1}
C {lab_pin.sym} 660 480 0 0 {name=l124 lab=vss}
C {nfet.sym} 800 480 0 0 {name=N32 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 450 0 0 {name=l125 lab=z1}
C {lab_pin.sym} 780 480 0 0 {name=l126 lab=cb0}
C {lab_pin.sym} 820 510 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l128 lab=vss}
C {pfet.sym} 960 480 0 0 {name=N33 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 450 0 0 {name=l129 lab=v1}
C {lab_pin.sym} 940 480 0 0 {name=l130 lab=tc}
C {lab_pin.sym} 980 510 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l132 lab=vdd}
C {pfet.sym} 1120 480 0 0 {name=N34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 450 0 0 {name=l133 lab=v1}
C {lab_pin.sym} 1100 480 0 0 {name=l134 lab=p1}
C {lab_pin.sym} 1140 510 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1140 480 0 0 {name=l136 lab=vdd}
C {pfet.sym} 1280 480 0 0 {name=N35 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 450 0 0 {name=l137 lab=e1}
C {lab_pin.sym} 1260 480 0 0 {name=l138 lab=c1}
C {lab_pin.sym} 1300 510 0 0 {name=l139 lab=v1}
C {lab_pin.sym} 1300 480 0 0 {name=l140 lab=vdd}
C {pfet.sym} 1440 480 0 0 {name=N36 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 450 0 0 {name=l141 lab=e1}
C {lab_pin.sym} 1420 480 0 0 {name=l142 lab=c0}
C {lab_pin.sym} 1460 510 0 0 {name=l143 lab=v1}
C {lab_pin.sym} 1460 480 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1600 480 0 0 {name=N37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 450 0 0 {name=l145 lab=d1}
C {lab_pin.sym} 1580 480 0 0 {name=l146 lab=cb1}
C {lab_pin.sym} 1620 510 0 0 {name=l147 lab=e1}
C {lab_pin.sym} 1620 480 0 0 {name=l148 lab=vdd}
C {pfet.sym} 1760 480 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 450 0 0 {name=l149 lab=d1}
C {lab_pin.sym} 1740 480 0 0 {name=l150 lab=cb0}
C {lab_pin.sym} 1780 510 0 0 {name=l151 lab=e1}
C {lab_pin.sym} 1780 480 0 0 {name=l152 lab=vdd}
T {Next state d1 = not(tc p1 + c1 c0 + c1b c0b) at 1 fin} 1920 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N39 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l153 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l154 lab=tc}
C {lab_pin.sym} 20 630 0 0 {name=l155 lab=u2}
C {lab_pin.sym} 20 600 0 0 {name=l156 lab=vss}
C {nfet.sym} 160 600 0 0 {name=N40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 570 0 0 {name=l157 lab=u2}
C {lab_pin.sym} 140 600 0 0 {name=l158 lab=p2}
C {lab_pin.sym} 180 630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l160 lab=vss}
C {nfet.sym} 320 600 0 0 {name=N41 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 570 0 0 {name=l161 lab=d2}
C {lab_pin.sym} 300 600 0 0 {name=l162 lab=cb2}
C {lab_pin.sym} 340 630 0 0 {name=l163 lab=w2}
C {lab_pin.sym} 340 600 0 0 {name=l164 lab=vss}
C {nfet.sym} 480 600 0 0 {name=N42 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 570 0 0 {name=l165 lab=w2}
C {lab_pin.sym} 460 600 0 0 {name=l166 lab=cb1}
C {lab_pin.sym} 500 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l168 lab=vss}
C {nfet.sym} 640 600 0 0 {name=N43 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l169 lab=w2}
C {lab_pin.sym} 620 600 0 0 {name=l170 lab=cb0}
C {lab_pin.sym} 660 630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l172 lab=vss}
C {pfet.sym} 800 600 0 0 {name=N44 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l173 lab=v2}
C {lab_pin.sym} 780 600 0 0 {name=l174 lab=tc}
C {lab_pin.sym} 820 630 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l176 lab=vdd}
C {pfet.sym} 960 600 0 0 {name=N45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 570 0 0 {name=l177 lab=v2}
C {lab_pin.sym} 940 600 0 0 {name=l178 lab=p2}
C {lab_pin.sym} 980 630 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1120 600 0 0 {name=N46 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 570 0 0 {name=l181 lab=d2}
C {lab_pin.sym} 1100 600 0 0 {name=l182 lab=cb2}
C {lab_pin.sym} 1140 630 0 0 {name=l183 lab=v2}
C {lab_pin.sym} 1140 600 0 0 {name=l184 lab=vdd}
C {pfet.sym} 1280 600 0 0 {name=N47 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 570 0 0 {name=l185 lab=d2}
C {lab_pin.sym} 1260 600 0 0 {name=l186 lab=cb1}
C {lab_pin.sym} 1300 630 0 0 {name=l187 lab=e2}
C {lab_pin.sym} 1300 600 0 0 {name=l188 lab=vdd}
C {pfet.sym} 1440 600 0 0 {name=N48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 570 0 0 {name=l189 lab=e2}
C {lab_pin.sym} 1420 600 0 0 {name=l190 lab=cb0}
C {lab_pin.sym} 1460 630 0 0 {name=l191 lab=v2}
C {lab_pin.sym} 1460 600 0 0 {name=l192 lab=vdd}
T {Next state d2 = not(tc p2 + c2b (c1b + c0b)) at 1 fin} 1600 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=N49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l193 lab=m0}
C {lab_pin.sym} -20 720 0 0 {name=l194 lab=pck}
C {lab_pin.sym} 20 750 0 0 {name=l195 lab=d0}
C {lab_pin.sym} 20 720 0 0 {name=l196 lab=vss}
C {pfet.sym} 160 720 0 0 {name=N50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 690 0 0 {name=l197 lab=m0}
C {lab_pin.sym} 140 720 0 0 {name=l198 lab=pckb}
C {lab_pin.sym} 180 750 0 0 {name=l199 lab=d0}
C {lab_pin.sym} 180 720 0 0 {name=l200 lab=vdd}
C {nfet.sym} 320 720 0 0 {name=N51 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 690 0 0 {name=l201 lab=mb0}
C {lab_pin.sym} 300 720 0 0 {name=l202 lab=m0}
C {lab_pin.sym} 340 750 0 0 {name=l203 lab=ra0}
C {lab_pin.sym} 340 720 0 0 {name=l204 lab=vss}
C {nfet.sym} 480 720 0 0 {name=N52 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 690 0 0 {name=l205 lab=ra0}
C {lab_pin.sym} 460 720 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 500 750 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l208 lab=vss}
C {nfet.sym} 640 720 0 0 {name=N53 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 690 0 0 {name=l209 lab=mb0}
C {lab_pin.sym} 620 720 0 0 {name=l210 lab=pb0}
C {lab_pin.sym} 660 750 0 0 {name=l211 lab=rb0}
C {lab_pin.sym} 660 720 0 0 {name=l212 lab=vss}
C {nfet.sym} 800 720 0 0 {name=N54 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 690 0 0 {name=l213 lab=rb0}
C {lab_pin.sym} 780 720 0 0 {name=l214 lab=rstd}
C {lab_pin.sym} 820 750 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l216 lab=vss}
C {pfet.sym} 960 720 0 0 {name=N55 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 690 0 0 {name=l217 lab=rc0}
C {lab_pin.sym} 940 720 0 0 {name=l218 lab=m0}
C {lab_pin.sym} 980 750 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 980 720 0 0 {name=l220 lab=vdd}
C {pfet.sym} 1120 720 0 0 {name=N56 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 690 0 0 {name=l221 lab=rc0}
C {lab_pin.sym} 1100 720 0 0 {name=l222 lab=rstb}
C {lab_pin.sym} 1140 750 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1140 720 0 0 {name=l224 lab=vdd}
C {pfet.sym} 1280 720 0 0 {name=N57 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 690 0 0 {name=l225 lab=mb0}
C {lab_pin.sym} 1260 720 0 0 {name=l226 lab=pb0}
C {lab_pin.sym} 1300 750 0 0 {name=l227 lab=rc0}
C {lab_pin.sym} 1300 720 0 0 {name=l228 lab=vdd}
C {pfet.sym} 1440 720 0 0 {name=N58 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 690 0 0 {name=l229 lab=mb0}
C {lab_pin.sym} 1420 720 0 0 {name=l230 lab=rstd}
C {lab_pin.sym} 1460 750 0 0 {name=l231 lab=rc0}
C {lab_pin.sym} 1460 720 0 0 {name=l232 lab=vdd}
C {pfet.sym} 1600 720 0 0 {name=N59 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 690 0 0 {name=l233 lab=fa0}
C {lab_pin.sym} 1580 720 0 0 {name=l234 lab=mb0}
C {lab_pin.sym} 1620 750 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1620 720 0 0 {name=l236 lab=vdd}
C {pfet.sym} 1760 720 0 0 {name=N60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 690 0 0 {name=l237 lab=m0}
C {lab_pin.sym} 1740 720 0 0 {name=l238 lab=pck}
C {lab_pin.sym} 1780 750 0 0 {name=l239 lab=fa0}
C {lab_pin.sym} 1780 720 0 0 {name=l240 lab=vdd}
C {nfet.sym} 1920 720 0 0 {name=N61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 690 0 0 {name=l241 lab=m0}
C {lab_pin.sym} 1900 720 0 0 {name=l242 lab=pckb}
C {lab_pin.sym} 1940 750 0 0 {name=l243 lab=fb0}
C {lab_pin.sym} 1940 720 0 0 {name=l244 lab=vss}
C {nfet.sym} 2080 720 0 0 {name=N62 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2100 690 0 0 {name=l245 lab=fb0}
C {lab_pin.sym} 2060 720 0 0 {name=l246 lab=mb0}
C {lab_pin.sym} 2100 750 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2100 720 0 0 {name=l248 lab=vss}
C {nfet.sym} 2240 720 0 0 {name=N63 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 690 0 0 {name=l249 lab=cb0}
C {lab_pin.sym} 2220 720 0 0 {name=l250 lab=pckb}
C {lab_pin.sym} 2260 750 0 0 {name=l251 lab=mb0}
C {lab_pin.sym} 2260 720 0 0 {name=l252 lab=vss}
C {pfet.sym} 2400 720 0 0 {name=N64 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 690 0 0 {name=l253 lab=cb0}
C {lab_pin.sym} 2380 720 0 0 {name=l254 lab=pck}
C {lab_pin.sym} 2420 750 0 0 {name=l255 lab=mb0}
C {lab_pin.sym} 2420 720 0 0 {name=l256 lab=vdd}
C {pfet.sym} 2560 720 0 0 {name=N65 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2580 690 0 0 {name=l257 lab=c0}
C {lab_pin.sym} 2540 720 0 0 {name=l258 lab=cb0}
C {lab_pin.sym} 2580 750 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2580 720 0 0 {name=l260 lab=vdd}
C {nfet.sym} 2720 720 0 0 {name=N66 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2740 690 0 0 {name=l261 lab=c0}
C {lab_pin.sym} 2700 720 0 0 {name=l262 lab=cb0}
C {lab_pin.sym} 2740 750 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2740 720 0 0 {name=l264 lab=vss}
C {pfet.sym} 2880 720 0 0 {name=N67 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 690 0 0 {name=l265 lab=ga0}
C {lab_pin.sym} 2860 720 0 0 {name=l266 lab=c0}
C {lab_pin.sym} 2900 750 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 2900 720 0 0 {name=l268 lab=vdd}
C {pfet.sym} 3040 720 0 0 {name=N68 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3060 690 0 0 {name=l269 lab=cb0}
C {lab_pin.sym} 3020 720 0 0 {name=l270 lab=pckb}
C {lab_pin.sym} 3060 750 0 0 {name=l271 lab=ga0}
C {lab_pin.sym} 3060 720 0 0 {name=l272 lab=vdd}
C {nfet.sym} 3200 720 0 0 {name=N69 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 690 0 0 {name=l273 lab=cb0}
C {lab_pin.sym} 3180 720 0 0 {name=l274 lab=pck}
C {lab_pin.sym} 3220 750 0 0 {name=l275 lab=gb0}
C {lab_pin.sym} 3220 720 0 0 {name=l276 lab=vss}
C {nfet.sym} 3360 720 0 0 {name=N70 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3380 690 0 0 {name=l277 lab=gb0}
C {lab_pin.sym} 3340 720 0 0 {name=l278 lab=c0}
C {lab_pin.sym} 3380 750 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3380 720 0 0 {name=l280 lab=vss}
T {Counter flop 0 at 1 fin, static, on the falling pck edge. Its master gate loads not p0 while rst is held} 3520 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 840 0 0 {name=N71 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 810 0 0 {name=l281 lab=m1}
C {lab_pin.sym} -20 840 0 0 {name=l282 lab=pck}
C {lab_pin.sym} 20 870 0 0 {name=l283 lab=d1}
C {lab_pin.sym} 20 840 0 0 {name=l284 lab=vss}
C {pfet.sym} 160 840 0 0 {name=N72 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 810 0 0 {name=l285 lab=m1}
C {lab_pin.sym} 140 840 0 0 {name=l286 lab=pckb}
C {lab_pin.sym} 180 870 0 0 {name=l287 lab=d1}
C {lab_pin.sym} 180 840 0 0 {name=l288 lab=vdd}
C {nfet.sym} 320 840 0 0 {name=N73 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 810 0 0 {name=l289 lab=mb1}
C {lab_pin.sym} 300 840 0 0 {name=l290 lab=m1}
C {lab_pin.sym} 340 870 0 0 {name=l291 lab=ra1}
C {lab_pin.sym} 340 840 0 0 {name=l292 lab=vss}
C {nfet.sym} 480 840 0 0 {name=N74 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 810 0 0 {name=l293 lab=ra1}
C {lab_pin.sym} 460 840 0 0 {name=l294 lab=rstb}
C {lab_pin.sym} 500 870 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 500 840 0 0 {name=l296 lab=vss}
C {nfet.sym} 640 840 0 0 {name=N75 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 810 0 0 {name=l297 lab=mb1}
C {lab_pin.sym} 620 840 0 0 {name=l298 lab=pb1}
C {lab_pin.sym} 660 870 0 0 {name=l299 lab=rb1}
C {lab_pin.sym} 660 840 0 0 {name=l300 lab=vss}
C {nfet.sym} 800 840 0 0 {name=N76 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 810 0 0 {name=l301 lab=rb1}
C {lab_pin.sym} 780 840 0 0 {name=l302 lab=rstd}
C {lab_pin.sym} 820 870 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 820 840 0 0 {name=l304 lab=vss}
C {pfet.sym} 960 840 0 0 {name=N77 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 810 0 0 {name=l305 lab=rc1}
C {lab_pin.sym} 940 840 0 0 {name=l306 lab=m1}
C {lab_pin.sym} 980 870 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 980 840 0 0 {name=l308 lab=vdd}
C {pfet.sym} 1120 840 0 0 {name=N78 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 810 0 0 {name=l309 lab=rc1}
C {lab_pin.sym} 1100 840 0 0 {name=l310 lab=rstb}
C {lab_pin.sym} 1140 870 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1140 840 0 0 {name=l312 lab=vdd}
C {pfet.sym} 1280 840 0 0 {name=N79 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 810 0 0 {name=l313 lab=mb1}
C {lab_pin.sym} 1260 840 0 0 {name=l314 lab=pb1}
C {lab_pin.sym} 1300 870 0 0 {name=l315 lab=rc1}
C {lab_pin.sym} 1300 840 0 0 {name=l316 lab=vdd}
C {pfet.sym} 1440 840 0 0 {name=N80 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 810 0 0 {name=l317 lab=mb1}
C {lab_pin.sym} 1420 840 0 0 {name=l318 lab=rstd}
C {lab_pin.sym} 1460 870 0 0 {name=l319 lab=rc1}
C {lab_pin.sym} 1460 840 0 0 {name=l320 lab=vdd}
C {pfet.sym} 1600 840 0 0 {name=N81 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 810 0 0 {name=l321 lab=fa1}
C {lab_pin.sym} 1580 840 0 0 {name=l322 lab=mb1}
C {lab_pin.sym} 1620 870 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1620 840 0 0 {name=l324 lab=vdd}
C {pfet.sym} 1760 840 0 0 {name=N82 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 810 0 0 {name=l325 lab=m1}
C {lab_pin.sym} 1740 840 0 0 {name=l326 lab=pck}
C {lab_pin.sym} 1780 870 0 0 {name=l327 lab=fa1}
C {lab_pin.sym} 1780 840 0 0 {name=l328 lab=vdd}
C {nfet.sym} 1920 840 0 0 {name=N83 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 810 0 0 {name=l329 lab=m1}
C {lab_pin.sym} 1900 840 0 0 {name=l330 lab=pckb}
C {lab_pin.sym} 1940 870 0 0 {name=l331 lab=fb1}
C {lab_pin.sym} 1940 840 0 0 {name=l332 lab=vss}
C {nfet.sym} 2080 840 0 0 {name=N84 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2100 810 0 0 {name=l333 lab=fb1}
C {lab_pin.sym} 2060 840 0 0 {name=l334 lab=mb1}
C {lab_pin.sym} 2100 870 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2100 840 0 0 {name=l336 lab=vss}
C {nfet.sym} 2240 840 0 0 {name=N85 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 810 0 0 {name=l337 lab=cb1}
C {lab_pin.sym} 2220 840 0 0 {name=l338 lab=pckb}
C {lab_pin.sym} 2260 870 0 0 {name=l339 lab=mb1}
C {lab_pin.sym} 2260 840 0 0 {name=l340 lab=vss}
C {pfet.sym} 2400 840 0 0 {name=N86 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 810 0 0 {name=l341 lab=cb1}
C {lab_pin.sym} 2380 840 0 0 {name=l342 lab=pck}
C {lab_pin.sym} 2420 870 0 0 {name=l343 lab=mb1}
C {lab_pin.sym} 2420 840 0 0 {name=l344 lab=vdd}
C {pfet.sym} 2560 840 0 0 {name=N87 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2580 810 0 0 {name=l345 lab=c1}
C {lab_pin.sym} 2540 840 0 0 {name=l346 lab=cb1}
C {lab_pin.sym} 2580 870 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 2580 840 0 0 {name=l348 lab=vdd}
C {nfet.sym} 2720 840 0 0 {name=N88 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2740 810 0 0 {name=l349 lab=c1}
C {lab_pin.sym} 2700 840 0 0 {name=l350 lab=cb1}
C {lab_pin.sym} 2740 870 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2740 840 0 0 {name=l352 lab=vss}
C {pfet.sym} 2880 840 0 0 {name=N89 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 810 0 0 {name=l353 lab=ga1}
C {lab_pin.sym} 2860 840 0 0 {name=l354 lab=c1}
C {lab_pin.sym} 2900 870 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2900 840 0 0 {name=l356 lab=vdd}
C {pfet.sym} 3040 840 0 0 {name=N90 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3060 810 0 0 {name=l357 lab=cb1}
C {lab_pin.sym} 3020 840 0 0 {name=l358 lab=pckb}
C {lab_pin.sym} 3060 870 0 0 {name=l359 lab=ga1}
C {lab_pin.sym} 3060 840 0 0 {name=l360 lab=vdd}
C {nfet.sym} 3200 840 0 0 {name=N91 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 810 0 0 {name=l361 lab=cb1}
C {lab_pin.sym} 3180 840 0 0 {name=l362 lab=pck}
C {lab_pin.sym} 3220 870 0 0 {name=l363 lab=gb1}
C {lab_pin.sym} 3220 840 0 0 {name=l364 lab=vss}
C {nfet.sym} 3360 840 0 0 {name=N92 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3380 810 0 0 {name=l365 lab=gb1}
C {lab_pin.sym} 3340 840 0 0 {name=l366 lab=c1}
C {lab_pin.sym} 3380 870 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 3380 840 0 0 {name=l368 lab=vss}
T {Counter flop 1 at 1 fin, static, on the falling pck edge. Its master gate loads not p1 while rst is held} 3520 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=N93 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l369 lab=m2}
C {lab_pin.sym} -20 960 0 0 {name=l370 lab=pck}
C {lab_pin.sym} 20 990 0 0 {name=l371 lab=d2}
C {lab_pin.sym} 20 960 0 0 {name=l372 lab=vss}
C {pfet.sym} 160 960 0 0 {name=N94 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 930 0 0 {name=l373 lab=m2}
C {lab_pin.sym} 140 960 0 0 {name=l374 lab=pckb}
C {lab_pin.sym} 180 990 0 0 {name=l375 lab=d2}
C {lab_pin.sym} 180 960 0 0 {name=l376 lab=vdd}
C {nfet.sym} 320 960 0 0 {name=N95 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 930 0 0 {name=l377 lab=mb2}
C {lab_pin.sym} 300 960 0 0 {name=l378 lab=m2}
C {lab_pin.sym} 340 990 0 0 {name=l379 lab=ra2}
C {lab_pin.sym} 340 960 0 0 {name=l380 lab=vss}
C {nfet.sym} 480 960 0 0 {name=N96 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 930 0 0 {name=l381 lab=ra2}
C {lab_pin.sym} 460 960 0 0 {name=l382 lab=rstb}
C {lab_pin.sym} 500 990 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 500 960 0 0 {name=l384 lab=vss}
C {nfet.sym} 640 960 0 0 {name=N97 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 930 0 0 {name=l385 lab=mb2}
C {lab_pin.sym} 620 960 0 0 {name=l386 lab=pb2}
C {lab_pin.sym} 660 990 0 0 {name=l387 lab=rb2}
C {lab_pin.sym} 660 960 0 0 {name=l388 lab=vss}
C {nfet.sym} 800 960 0 0 {name=N98 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 930 0 0 {name=l389 lab=rb2}
C {lab_pin.sym} 780 960 0 0 {name=l390 lab=rstd}
C {lab_pin.sym} 820 990 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l392 lab=vss}
C {pfet.sym} 960 960 0 0 {name=N99 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 930 0 0 {name=l393 lab=rc2}
C {lab_pin.sym} 940 960 0 0 {name=l394 lab=m2}
C {lab_pin.sym} 980 990 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 980 960 0 0 {name=l396 lab=vdd}
C {pfet.sym} 1120 960 0 0 {name=N100 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 930 0 0 {name=l397 lab=rc2}
C {lab_pin.sym} 1100 960 0 0 {name=l398 lab=rstb}
C {lab_pin.sym} 1140 990 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1140 960 0 0 {name=l400 lab=vdd}
C {pfet.sym} 1280 960 0 0 {name=N101 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 930 0 0 {name=l401 lab=mb2}
C {lab_pin.sym} 1260 960 0 0 {name=l402 lab=pb2}
C {lab_pin.sym} 1300 990 0 0 {name=l403 lab=rc2}
C {lab_pin.sym} 1300 960 0 0 {name=l404 lab=vdd}
C {pfet.sym} 1440 960 0 0 {name=N102 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 930 0 0 {name=l405 lab=mb2}
C {lab_pin.sym} 1420 960 0 0 {name=l406 lab=rstd}
C {lab_pin.sym} 1460 990 0 0 {name=l407 lab=rc2}
C {lab_pin.sym} 1460 960 0 0 {name=l408 lab=vdd}
C {pfet.sym} 1600 960 0 0 {name=N103 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 930 0 0 {name=l409 lab=fa2}
C {lab_pin.sym} 1580 960 0 0 {name=l410 lab=mb2}
C {lab_pin.sym} 1620 990 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l412 lab=vdd}
C {pfet.sym} 1760 960 0 0 {name=N104 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 930 0 0 {name=l413 lab=m2}
C {lab_pin.sym} 1740 960 0 0 {name=l414 lab=pck}
C {lab_pin.sym} 1780 990 0 0 {name=l415 lab=fa2}
C {lab_pin.sym} 1780 960 0 0 {name=l416 lab=vdd}
C {nfet.sym} 1920 960 0 0 {name=N105 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 930 0 0 {name=l417 lab=m2}
C {lab_pin.sym} 1900 960 0 0 {name=l418 lab=pckb}
C {lab_pin.sym} 1940 990 0 0 {name=l419 lab=fb2}
C {lab_pin.sym} 1940 960 0 0 {name=l420 lab=vss}
C {nfet.sym} 2080 960 0 0 {name=N106 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2100 930 0 0 {name=l421 lab=fb2}
C {lab_pin.sym} 2060 960 0 0 {name=l422 lab=mb2}
C {lab_pin.sym} 2100 990 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 2100 960 0 0 {name=l424 lab=vss}
C {nfet.sym} 2240 960 0 0 {name=N107 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 930 0 0 {name=l425 lab=cb2}
C {lab_pin.sym} 2220 960 0 0 {name=l426 lab=pckb}
C {lab_pin.sym} 2260 990 0 0 {name=l427 lab=mb2}
C {lab_pin.sym} 2260 960 0 0 {name=l428 lab=vss}
C {pfet.sym} 2400 960 0 0 {name=N108 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 930 0 0 {name=l429 lab=cb2}
C {lab_pin.sym} 2380 960 0 0 {name=l430 lab=pck}
C {lab_pin.sym} 2420 990 0 0 {name=l431 lab=mb2}
C {lab_pin.sym} 2420 960 0 0 {name=l432 lab=vdd}
C {pfet.sym} 2560 960 0 0 {name=N109 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2580 930 0 0 {name=l433 lab=c2}
C {lab_pin.sym} 2540 960 0 0 {name=l434 lab=cb2}
C {lab_pin.sym} 2580 990 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 2580 960 0 0 {name=l436 lab=vdd}
C {nfet.sym} 2720 960 0 0 {name=N110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2740 930 0 0 {name=l437 lab=c2}
C {lab_pin.sym} 2700 960 0 0 {name=l438 lab=cb2}
C {lab_pin.sym} 2740 990 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2740 960 0 0 {name=l440 lab=vss}
C {pfet.sym} 2880 960 0 0 {name=N111 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 930 0 0 {name=l441 lab=ga2}
C {lab_pin.sym} 2860 960 0 0 {name=l442 lab=c2}
C {lab_pin.sym} 2900 990 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 2900 960 0 0 {name=l444 lab=vdd}
C {pfet.sym} 3040 960 0 0 {name=N112 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3060 930 0 0 {name=l445 lab=cb2}
C {lab_pin.sym} 3020 960 0 0 {name=l446 lab=pckb}
C {lab_pin.sym} 3060 990 0 0 {name=l447 lab=ga2}
C {lab_pin.sym} 3060 960 0 0 {name=l448 lab=vdd}
C {nfet.sym} 3200 960 0 0 {name=N113 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 930 0 0 {name=l449 lab=cb2}
C {lab_pin.sym} 3180 960 0 0 {name=l450 lab=pck}
C {lab_pin.sym} 3220 990 0 0 {name=l451 lab=gb2}
C {lab_pin.sym} 3220 960 0 0 {name=l452 lab=vss}
C {nfet.sym} 3360 960 0 0 {name=N114 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3380 930 0 0 {name=l453 lab=gb2}
C {lab_pin.sym} 3340 960 0 0 {name=l454 lab=c2}
C {lab_pin.sym} 3380 990 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 3380 960 0 0 {name=l456 lab=vss}
T {Counter flop 2 at 1 fin, static, on the falling pck edge. Its master gate loads not p2 while rst is held} 3520 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1080 0 0 {name=N115 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1050 0 0 {name=l457 lab=m3}
C {lab_pin.sym} -20 1080 0 0 {name=l458 lab=pckb}
C {lab_pin.sym} 20 1110 0 0 {name=l459 lab=c2}
C {lab_pin.sym} 20 1080 0 0 {name=l460 lab=vss}
C {pfet.sym} 160 1080 0 0 {name=N116 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 1050 0 0 {name=l461 lab=m3}
C {lab_pin.sym} 140 1080 0 0 {name=l462 lab=pck}
C {lab_pin.sym} 180 1110 0 0 {name=l463 lab=c2}
C {lab_pin.sym} 180 1080 0 0 {name=l464 lab=vdd}
C {pfet.sym} 320 1080 0 0 {name=N117 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 1050 0 0 {name=l465 lab=mb3}
C {lab_pin.sym} 300 1080 0 0 {name=l466 lab=m3}
C {lab_pin.sym} 340 1110 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 340 1080 0 0 {name=l468 lab=vdd}
C {nfet.sym} 480 1080 0 0 {name=N118 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1050 0 0 {name=l469 lab=mb3}
C {lab_pin.sym} 460 1080 0 0 {name=l470 lab=m3}
C {lab_pin.sym} 500 1110 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 500 1080 0 0 {name=l472 lab=vss}
C {pfet.sym} 640 1080 0 0 {name=N119 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 1050 0 0 {name=l473 lab=fa3}
C {lab_pin.sym} 620 1080 0 0 {name=l474 lab=mb3}
C {lab_pin.sym} 660 1110 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 660 1080 0 0 {name=l476 lab=vdd}
C {pfet.sym} 800 1080 0 0 {name=N120 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 1050 0 0 {name=l477 lab=m3}
C {lab_pin.sym} 780 1080 0 0 {name=l478 lab=pckb}
C {lab_pin.sym} 820 1110 0 0 {name=l479 lab=fa3}
C {lab_pin.sym} 820 1080 0 0 {name=l480 lab=vdd}
C {nfet.sym} 960 1080 0 0 {name=N121 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 1050 0 0 {name=l481 lab=m3}
C {lab_pin.sym} 940 1080 0 0 {name=l482 lab=pck}
C {lab_pin.sym} 980 1110 0 0 {name=l483 lab=fb3}
C {lab_pin.sym} 980 1080 0 0 {name=l484 lab=vss}
C {nfet.sym} 1120 1080 0 0 {name=N122 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 1050 0 0 {name=l485 lab=fb3}
C {lab_pin.sym} 1100 1080 0 0 {name=l486 lab=mb3}
C {lab_pin.sym} 1140 1110 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 1140 1080 0 0 {name=l488 lab=vss}
C {nfet.sym} 1280 1080 0 0 {name=N123 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1300 1050 0 0 {name=l489 lab=s3}
C {lab_pin.sym} 1260 1080 0 0 {name=l490 lab=pck}
C {lab_pin.sym} 1300 1110 0 0 {name=l491 lab=mb3}
C {lab_pin.sym} 1300 1080 0 0 {name=l492 lab=vss}
C {pfet.sym} 1440 1080 0 0 {name=N124 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 1050 0 0 {name=l493 lab=s3}
C {lab_pin.sym} 1420 1080 0 0 {name=l494 lab=pckb}
C {lab_pin.sym} 1460 1110 0 0 {name=l495 lab=mb3}
C {lab_pin.sym} 1460 1080 0 0 {name=l496 lab=vdd}
C {pfet.sym} 1600 1080 0 0 {name=N125 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 1050 0 0 {name=l497 lab=ra3}
C {lab_pin.sym} 1580 1080 0 0 {name=l498 lab=rst}
C {lab_pin.sym} 1620 1110 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 1620 1080 0 0 {name=l500 lab=vdd}
C {pfet.sym} 1760 1080 0 0 {name=N126 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1050 0 0 {name=l501 lab=q3}
C {lab_pin.sym} 1740 1080 0 0 {name=l502 lab=s3}
C {lab_pin.sym} 1780 1110 0 0 {name=l503 lab=ra3}
C {lab_pin.sym} 1780 1080 0 0 {name=l504 lab=vdd}
C {nfet.sym} 1920 1080 0 0 {name=N127 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 1050 0 0 {name=l505 lab=q3}
C {lab_pin.sym} 1900 1080 0 0 {name=l506 lab=s3}
C {lab_pin.sym} 1940 1110 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1940 1080 0 0 {name=l508 lab=vss}
C {nfet.sym} 2080 1080 0 0 {name=N128 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2100 1050 0 0 {name=l509 lab=q3}
C {lab_pin.sym} 2060 1080 0 0 {name=l510 lab=rst}
C {lab_pin.sym} 2100 1110 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 2100 1080 0 0 {name=l512 lab=vss}
C {pfet.sym} 2240 1080 0 0 {name=N129 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 1050 0 0 {name=l513 lab=ga3}
C {lab_pin.sym} 2220 1080 0 0 {name=l514 lab=q3}
C {lab_pin.sym} 2260 1110 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 2260 1080 0 0 {name=l516 lab=vdd}
C {pfet.sym} 2400 1080 0 0 {name=N130 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 1050 0 0 {name=l517 lab=s3}
C {lab_pin.sym} 2380 1080 0 0 {name=l518 lab=pck}
C {lab_pin.sym} 2420 1110 0 0 {name=l519 lab=ga3}
C {lab_pin.sym} 2420 1080 0 0 {name=l520 lab=vdd}
C {nfet.sym} 2560 1080 0 0 {name=N131 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2580 1050 0 0 {name=l521 lab=s3}
C {lab_pin.sym} 2540 1080 0 0 {name=l522 lab=pckb}
C {lab_pin.sym} 2580 1110 0 0 {name=l523 lab=gb3}
C {lab_pin.sym} 2580 1080 0 0 {name=l524 lab=vss}
C {nfet.sym} 2720 1080 0 0 {name=N132 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2740 1050 0 0 {name=l525 lab=gb3}
C {lab_pin.sym} 2700 1080 0 0 {name=l526 lab=q3}
C {lab_pin.sym} 2740 1110 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 2740 1080 0 0 {name=l528 lab=vss}
C {pfet.sym} 2880 1080 0 0 {name=N133 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2900 1050 0 0 {name=l529 lab=fb}
C {lab_pin.sym} 2860 1080 0 0 {name=l530 lab=q3}
C {lab_pin.sym} 2900 1110 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 2900 1080 0 0 {name=l532 lab=vdd}
C {nfet.sym} 3040 1080 0 0 {name=N134 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3060 1050 0 0 {name=l533 lab=fb}
C {lab_pin.sym} 3020 1080 0 0 {name=l534 lab=q3}
C {lab_pin.sym} 3060 1110 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 3060 1080 0 0 {name=l536 lab=vss}
T {Feedback flop at 1 fin on the rising pck edge, held at fb = 1 by rst. The 2 fin output inverter drives the PFD and detector} 3200 1070 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N135 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l537 lab=h1}
C {lab_pin.sym} -20 1200 0 0 {name=l538 lab=c0}
C {lab_pin.sym} 20 1230 0 0 {name=l539 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l540 lab=vdd}
C {pfet.sym} 160 1200 0 0 {name=N136 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 1170 0 0 {name=l541 lab=k1b}
C {lab_pin.sym} 140 1200 0 0 {name=l542 lab=s0}
C {lab_pin.sym} 180 1230 0 0 {name=l543 lab=h1}
C {lab_pin.sym} 180 1200 0 0 {name=l544 lab=vdd}
C {nfet.sym} 320 1200 0 0 {name=N137 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 1170 0 0 {name=l545 lab=k1b}
C {lab_pin.sym} 300 1200 0 0 {name=l546 lab=c0}
C {lab_pin.sym} 340 1230 0 0 {name=l547 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l548 lab=vss}
C {nfet.sym} 480 1200 0 0 {name=N138 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1170 0 0 {name=l549 lab=k1b}
C {lab_pin.sym} 460 1200 0 0 {name=l550 lab=s0}
C {lab_pin.sym} 500 1230 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l552 lab=vss}
T {Carry k1b = not(c0 + s0) at 1 fin} 640 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=N139 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1290 0 0 {name=l553 lab=k2}
C {lab_pin.sym} -20 1320 0 0 {name=l554 lab=cb1}
C {lab_pin.sym} 20 1350 0 0 {name=l555 lab=k2n1}
C {lab_pin.sym} 20 1320 0 0 {name=l556 lab=vss}
C {nfet.sym} 160 1320 0 0 {name=N140 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 1290 0 0 {name=l557 lab=k2n1}
C {lab_pin.sym} 140 1320 0 0 {name=l558 lab=sb1}
C {lab_pin.sym} 180 1350 0 0 {name=l559 lab=vss}
C {lab_pin.sym} 180 1320 0 0 {name=l560 lab=vss}
C {nfet.sym} 320 1320 0 0 {name=N141 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 1290 0 0 {name=l561 lab=k2}
C {lab_pin.sym} 300 1320 0 0 {name=l562 lab=k1b}
C {lab_pin.sym} 340 1350 0 0 {name=l563 lab=k2n2}
C {lab_pin.sym} 340 1320 0 0 {name=l564 lab=vss}
C {nfet.sym} 480 1320 0 0 {name=N142 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1290 0 0 {name=l565 lab=k2n2}
C {lab_pin.sym} 460 1320 0 0 {name=l566 lab=cb1}
C {lab_pin.sym} 500 1350 0 0 {name=l567 lab=vss}
C {lab_pin.sym} 500 1320 0 0 {name=l568 lab=vss}
C {nfet.sym} 640 1320 0 0 {name=N143 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 1290 0 0 {name=l569 lab=k2n2}
C {lab_pin.sym} 620 1320 0 0 {name=l570 lab=sb1}
C {lab_pin.sym} 660 1350 0 0 {name=l571 lab=vss}
C {lab_pin.sym} 660 1320 0 0 {name=l572 lab=vss}
C {pfet.sym} 800 1320 0 0 {name=N144 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 1290 0 0 {name=l573 lab=k2p1}
C {lab_pin.sym} 780 1320 0 0 {name=l574 lab=cb1}
C {lab_pin.sym} 820 1350 0 0 {name=l575 lab=vdd}
C {lab_pin.sym} 820 1320 0 0 {name=l576 lab=vdd}
C {pfet.sym} 960 1320 0 0 {name=N145 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 1290 0 0 {name=l577 lab=k2}
C {lab_pin.sym} 940 1320 0 0 {name=l578 lab=sb1}
C {lab_pin.sym} 980 1350 0 0 {name=l579 lab=k2p1}
C {lab_pin.sym} 980 1320 0 0 {name=l580 lab=vdd}
C {pfet.sym} 1120 1320 0 0 {name=N146 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 1290 0 0 {name=l581 lab=k2p2}
C {lab_pin.sym} 1100 1320 0 0 {name=l582 lab=cb1}
C {lab_pin.sym} 1140 1350 0 0 {name=l583 lab=vdd}
C {lab_pin.sym} 1140 1320 0 0 {name=l584 lab=vdd}
C {pfet.sym} 1280 1320 0 0 {name=N147 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 1290 0 0 {name=l585 lab=k2p2}
C {lab_pin.sym} 1260 1320 0 0 {name=l586 lab=sb1}
C {lab_pin.sym} 1300 1350 0 0 {name=l587 lab=vdd}
C {lab_pin.sym} 1300 1320 0 0 {name=l588 lab=vdd}
C {pfet.sym} 1440 1320 0 0 {name=N148 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 1290 0 0 {name=l589 lab=k2}
C {lab_pin.sym} 1420 1320 0 0 {name=l590 lab=k1b}
C {lab_pin.sym} 1460 1350 0 0 {name=l591 lab=k2p2}
C {lab_pin.sym} 1460 1320 0 0 {name=l592 lab=vdd}
T {Mirror carry k2 = maj(c1, s1, k1) at 1 fin. mc has three clock periods to settle} 1600 1310 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=N149 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1410 0 0 {name=l593 lab=k3b}
C {lab_pin.sym} -20 1440 0 0 {name=l594 lab=c2}
C {lab_pin.sym} 20 1470 0 0 {name=l595 lab=k3bn1}
C {lab_pin.sym} 20 1440 0 0 {name=l596 lab=vss}
C {nfet.sym} 160 1440 0 0 {name=N150 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 1410 0 0 {name=l597 lab=k3bn1}
C {lab_pin.sym} 140 1440 0 0 {name=l598 lab=s2}
C {lab_pin.sym} 180 1470 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 180 1440 0 0 {name=l600 lab=vss}
C {nfet.sym} 320 1440 0 0 {name=N151 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 1410 0 0 {name=l601 lab=k3b}
C {lab_pin.sym} 300 1440 0 0 {name=l602 lab=k2}
C {lab_pin.sym} 340 1470 0 0 {name=l603 lab=k3bn2}
C {lab_pin.sym} 340 1440 0 0 {name=l604 lab=vss}
C {nfet.sym} 480 1440 0 0 {name=N152 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1410 0 0 {name=l605 lab=k3bn2}
C {lab_pin.sym} 460 1440 0 0 {name=l606 lab=c2}
C {lab_pin.sym} 500 1470 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 500 1440 0 0 {name=l608 lab=vss}
C {nfet.sym} 640 1440 0 0 {name=N153 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 1410 0 0 {name=l609 lab=k3bn2}
C {lab_pin.sym} 620 1440 0 0 {name=l610 lab=s2}
C {lab_pin.sym} 660 1470 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 660 1440 0 0 {name=l612 lab=vss}
C {pfet.sym} 800 1440 0 0 {name=N154 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 1410 0 0 {name=l613 lab=k3bp1}
C {lab_pin.sym} 780 1440 0 0 {name=l614 lab=c2}
C {lab_pin.sym} 820 1470 0 0 {name=l615 lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l616 lab=vdd}
C {pfet.sym} 960 1440 0 0 {name=N155 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 1410 0 0 {name=l617 lab=k3b}
C {lab_pin.sym} 940 1440 0 0 {name=l618 lab=s2}
C {lab_pin.sym} 980 1470 0 0 {name=l619 lab=k3bp1}
C {lab_pin.sym} 980 1440 0 0 {name=l620 lab=vdd}
C {pfet.sym} 1120 1440 0 0 {name=N156 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 1410 0 0 {name=l621 lab=k3bp2}
C {lab_pin.sym} 1100 1440 0 0 {name=l622 lab=c2}
C {lab_pin.sym} 1140 1470 0 0 {name=l623 lab=vdd}
C {lab_pin.sym} 1140 1440 0 0 {name=l624 lab=vdd}
C {pfet.sym} 1280 1440 0 0 {name=N157 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1300 1410 0 0 {name=l625 lab=k3bp2}
C {lab_pin.sym} 1260 1440 0 0 {name=l626 lab=s2}
C {lab_pin.sym} 1300 1470 0 0 {name=l627 lab=vdd}
C {lab_pin.sym} 1300 1440 0 0 {name=l628 lab=vdd}
C {pfet.sym} 1440 1440 0 0 {name=N158 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 1410 0 0 {name=l629 lab=k3b}
C {lab_pin.sym} 1420 1440 0 0 {name=l630 lab=k2}
C {lab_pin.sym} 1460 1470 0 0 {name=l631 lab=k3bp2}
C {lab_pin.sym} 1460 1440 0 0 {name=l632 lab=vdd}
T {Mirror carry k3b = not maj(c2, s2, k2) at 1 fin. mc has three clock periods to settle} 1600 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=N159 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1530 0 0 {name=l633 lab=mc}
C {lab_pin.sym} -20 1560 0 0 {name=l634 lab=k3b}
C {lab_pin.sym} 20 1590 0 0 {name=l635 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l636 lab=vdd}
C {nfet.sym} 160 1560 0 0 {name=N160 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 1530 0 0 {name=l637 lab=mc}
C {lab_pin.sym} 140 1560 0 0 {name=l638 lab=k3b}
C {lab_pin.sym} 180 1590 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 180 1560 0 0 {name=l640 lab=vss}
T {mc inverter at 1 fin into one prescaler input} 320 1550 0 0 0.2 0.2 {}
C {wire.sym} -600 0 0 0 {name=CW1}
C {lab_pin.sym} -600 0 0 0 {name=l641 lab=pckb}
C {wire.sym} -700 0 0 0 {name=CW2}
C {lab_pin.sym} -700 0 0 0 {name=l642 lab=rstb}
C {wire.sym} -800 0 0 0 {name=CW3}
C {lab_pin.sym} -800 0 0 0 {name=l643 lab=rstd}
C {wire.sym} -900 0 0 0 {name=CW4}
C {lab_pin.sym} -900 0 0 0 {name=l644 lab=pb0}
C {wire.sym} -1000 0 0 0 {name=CW5}
C {lab_pin.sym} -1000 0 0 0 {name=l645 lab=pb1}
C {wire.sym} -1100 0 0 0 {name=CW6}
C {lab_pin.sym} -1100 0 0 0 {name=l646 lab=pb2}
C {wire.sym} -1200 0 0 0 {name=CW7}
C {lab_pin.sym} -1200 0 0 0 {name=l647 lab=sb1}
C {wire.sym} -1300 0 0 0 {name=CW8}
C {lab_pin.sym} -1300 0 0 0 {name=l648 lab=tcb}
C {wire.sym} -600 100 0 0 {name=CW9}
C {lab_pin.sym} -600 100 0 0 {name=l649 lab=c2}
C {wire.sym} -700 100 0 0 {name=CW10}
C {lab_pin.sym} -700 100 0 0 {name=l650 lab=c1}
C {wire.sym} -800 100 0 0 {name=CW11}
C {lab_pin.sym} -800 100 0 0 {name=l651 lab=t1}
C {wire.sym} -900 100 0 0 {name=CW12}
C {lab_pin.sym} -900 100 0 0 {name=l652 lab=tc}
C {wire.sym} -1000 100 0 0 {name=CW13}
C {lab_pin.sym} -1000 100 0 0 {name=l653 lab=d0}
C {wire.sym} -1100 100 0 0 {name=CW14}
C {lab_pin.sym} -1100 100 0 0 {name=l654 lab=u0}
C {wire.sym} -1200 100 0 0 {name=CW15}
C {lab_pin.sym} -1200 100 0 0 {name=l655 lab=c0}
C {wire.sym} -1300 100 0 0 {name=CW16}
C {lab_pin.sym} -1300 100 0 0 {name=l656 lab=v0}
C {wire.sym} -600 200 0 0 {name=CW17}
C {lab_pin.sym} -600 200 0 0 {name=l657 lab=d1}
C {wire.sym} -700 200 0 0 {name=CW18}
C {lab_pin.sym} -700 200 0 0 {name=l658 lab=u1}
C {wire.sym} -800 200 0 0 {name=CW19}
C {lab_pin.sym} -800 200 0 0 {name=l659 lab=w1}
C {wire.sym} -900 200 0 0 {name=CW20}
C {lab_pin.sym} -900 200 0 0 {name=l660 lab=cb1}
C {wire.sym} -1000 200 0 0 {name=CW21}
C {lab_pin.sym} -1000 200 0 0 {name=l661 lab=z1}
C {wire.sym} -1100 200 0 0 {name=CW22}
C {lab_pin.sym} -1100 200 0 0 {name=l662 lab=cb0}
C {wire.sym} -1200 200 0 0 {name=CW23}
C {lab_pin.sym} -1200 200 0 0 {name=l663 lab=v1}
C {wire.sym} -1300 200 0 0 {name=CW24}
C {lab_pin.sym} -1300 200 0 0 {name=l664 lab=e1}
C {wire.sym} -600 300 0 0 {name=CW25}
C {lab_pin.sym} -600 300 0 0 {name=l665 lab=d2}
C {wire.sym} -700 300 0 0 {name=CW26}
C {lab_pin.sym} -700 300 0 0 {name=l666 lab=u2}
C {wire.sym} -800 300 0 0 {name=CW27}
C {lab_pin.sym} -800 300 0 0 {name=l667 lab=cb2}
C {wire.sym} -900 300 0 0 {name=CW28}
C {lab_pin.sym} -900 300 0 0 {name=l668 lab=w2}
C {wire.sym} -1000 300 0 0 {name=CW29}
C {lab_pin.sym} -1000 300 0 0 {name=l669 lab=v2}
C {wire.sym} -1100 300 0 0 {name=CW30}
C {lab_pin.sym} -1100 300 0 0 {name=l670 lab=e2}
C {wire.sym} -1200 300 0 0 {name=CW31}
C {lab_pin.sym} -1200 300 0 0 {name=l671 lab=m0}
C {wire.sym} -1300 300 0 0 {name=CW32}
C {lab_pin.sym} -1300 300 0 0 {name=l672 lab=mb0}
C {wire.sym} -600 400 0 0 {name=CW33}
C {lab_pin.sym} -600 400 0 0 {name=l673 lab=ra0}
C {wire.sym} -700 400 0 0 {name=CW34}
C {lab_pin.sym} -700 400 0 0 {name=l674 lab=rb0}
C {wire.sym} -800 400 0 0 {name=CW35}
C {lab_pin.sym} -800 400 0 0 {name=l675 lab=rc0}
C {wire.sym} -900 400 0 0 {name=CW36}
C {lab_pin.sym} -900 400 0 0 {name=l676 lab=fa0}
C {wire.sym} -1000 400 0 0 {name=CW37}
C {lab_pin.sym} -1000 400 0 0 {name=l677 lab=fb0}
C {wire.sym} -1100 400 0 0 {name=CW38}
C {lab_pin.sym} -1100 400 0 0 {name=l678 lab=ga0}
C {wire.sym} -1200 400 0 0 {name=CW39}
C {lab_pin.sym} -1200 400 0 0 {name=l679 lab=gb0}
C {wire.sym} -1300 400 0 0 {name=CW40}
C {lab_pin.sym} -1300 400 0 0 {name=l680 lab=m1}
C {wire.sym} -600 500 0 0 {name=CW41}
C {lab_pin.sym} -600 500 0 0 {name=l681 lab=mb1}
C {wire.sym} -700 500 0 0 {name=CW42}
C {lab_pin.sym} -700 500 0 0 {name=l682 lab=ra1}
C {wire.sym} -800 500 0 0 {name=CW43}
C {lab_pin.sym} -800 500 0 0 {name=l683 lab=rb1}
C {wire.sym} -900 500 0 0 {name=CW44}
C {lab_pin.sym} -900 500 0 0 {name=l684 lab=rc1}
C {wire.sym} -1000 500 0 0 {name=CW45}
C {lab_pin.sym} -1000 500 0 0 {name=l685 lab=fa1}
C {wire.sym} -1100 500 0 0 {name=CW46}
C {lab_pin.sym} -1100 500 0 0 {name=l686 lab=fb1}
C {wire.sym} -1200 500 0 0 {name=CW47}
C {lab_pin.sym} -1200 500 0 0 {name=l687 lab=ga1}
C {wire.sym} -1300 500 0 0 {name=CW48}
C {lab_pin.sym} -1300 500 0 0 {name=l688 lab=gb1}
C {wire.sym} -600 600 0 0 {name=CW49}
C {lab_pin.sym} -600 600 0 0 {name=l689 lab=m2}
C {wire.sym} -700 600 0 0 {name=CW50}
C {lab_pin.sym} -700 600 0 0 {name=l690 lab=mb2}
C {wire.sym} -800 600 0 0 {name=CW51}
C {lab_pin.sym} -800 600 0 0 {name=l691 lab=ra2}
C {wire.sym} -900 600 0 0 {name=CW52}
C {lab_pin.sym} -900 600 0 0 {name=l692 lab=rb2}
C {wire.sym} -1000 600 0 0 {name=CW53}
C {lab_pin.sym} -1000 600 0 0 {name=l693 lab=rc2}
C {wire.sym} -1100 600 0 0 {name=CW54}
C {lab_pin.sym} -1100 600 0 0 {name=l694 lab=fa2}
C {wire.sym} -1200 600 0 0 {name=CW55}
C {lab_pin.sym} -1200 600 0 0 {name=l695 lab=fb2}
C {wire.sym} -1300 600 0 0 {name=CW56}
C {lab_pin.sym} -1300 600 0 0 {name=l696 lab=ga2}
C {wire.sym} -600 700 0 0 {name=CW57}
C {lab_pin.sym} -600 700 0 0 {name=l697 lab=gb2}
C {wire.sym} -700 700 0 0 {name=CW58}
C {lab_pin.sym} -700 700 0 0 {name=l698 lab=m3}
C {wire.sym} -800 700 0 0 {name=CW59}
C {lab_pin.sym} -800 700 0 0 {name=l699 lab=mb3}
C {wire.sym} -900 700 0 0 {name=CW60}
C {lab_pin.sym} -900 700 0 0 {name=l700 lab=fa3}
C {wire.sym} -1000 700 0 0 {name=CW61}
C {lab_pin.sym} -1000 700 0 0 {name=l701 lab=fb3}
C {wire.sym} -1100 700 0 0 {name=CW62}
C {lab_pin.sym} -1100 700 0 0 {name=l702 lab=s3}
C {wire.sym} -1200 700 0 0 {name=CW63}
C {lab_pin.sym} -1200 700 0 0 {name=l703 lab=ra3}
C {wire.sym} -1300 700 0 0 {name=CW64}
C {lab_pin.sym} -1300 700 0 0 {name=l704 lab=q3}
C {wire.sym} -600 800 0 0 {name=CW65}
C {lab_pin.sym} -600 800 0 0 {name=l705 lab=ga3}
C {wire.sym} -700 800 0 0 {name=CW66}
C {lab_pin.sym} -700 800 0 0 {name=l706 lab=gb3}
C {wire.sym} -800 800 0 0 {name=CW67}
C {lab_pin.sym} -800 800 0 0 {name=l707 lab=fb}
C {wire.sym} -900 800 0 0 {name=CW68}
C {lab_pin.sym} -900 800 0 0 {name=l708 lab=h1}
C {wire.sym} -1000 800 0 0 {name=CW69}
C {lab_pin.sym} -1000 800 0 0 {name=l709 lab=k1b}
C {wire.sym} -1100 800 0 0 {name=CW70}
C {lab_pin.sym} -1100 800 0 0 {name=l710 lab=k2}
C {wire.sym} -1200 800 0 0 {name=CW71}
C {lab_pin.sym} -1200 800 0 0 {name=l711 lab=k2n1}
C {wire.sym} -1300 800 0 0 {name=CW72}
C {lab_pin.sym} -1300 800 0 0 {name=l712 lab=k2n2}
C {wire.sym} -600 900 0 0 {name=CW73}
C {lab_pin.sym} -600 900 0 0 {name=l713 lab=k2p1}
C {wire.sym} -700 900 0 0 {name=CW74}
C {lab_pin.sym} -700 900 0 0 {name=l714 lab=k2p2}
C {wire.sym} -800 900 0 0 {name=CW75}
C {lab_pin.sym} -800 900 0 0 {name=l715 lab=k3b}
C {wire.sym} -900 900 0 0 {name=CW76}
C {lab_pin.sym} -900 900 0 0 {name=l716 lab=k3bn1}
C {wire.sym} -1000 900 0 0 {name=CW77}
C {lab_pin.sym} -1000 900 0 0 {name=l717 lab=k3bn2}
C {wire.sym} -1100 900 0 0 {name=CW78}
C {lab_pin.sym} -1100 900 0 0 {name=l718 lab=k3bp1}
C {wire.sym} -1200 900 0 0 {name=CW79}
C {lab_pin.sym} -1200 900 0 0 {name=l719 lab=k3bp2}
C {wire.sym} -1300 900 0 0 {name=CW80}
C {lab_pin.sym} -1300 900 0 0 {name=l720 lab=mc}
T {Wire load cw on every local net} -1300 -60 0 0 0.2 0.2 {}
