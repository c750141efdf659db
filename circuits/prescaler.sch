v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler.sch    TSPC 4/5 dual-modulus prescaler with reset} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=mc}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=rst}
C {opin.sym} -200 -50 0 0 {name=p6 lab=pck}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 160 0 0 0 {name=N2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=q2b}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 320 0 0 0 {name=N3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=q3b}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 480 0 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=q2b}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 640 0 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=q3b}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
T {F1 samples not(q2b q3b) at 2 fin. The clock pmos sits next to x1 to stop charge sharing} 800 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 90 0 0 {name=l21 lab=y1}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 20 150 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l24 lab=vdd}
C {nfet.sym} 160 120 0 0 {name=N7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 180 90 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 140 120 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=c1}
C {lab_pin.sym} 180 120 0 0 {name=l28 lab=vss}
C {nfet.sym} 320 120 0 0 {name=N8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 340 90 0 0 {name=l29 lab=c1}
C {lab_pin.sym} 300 120 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 340 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 120 0 0 {name=l32 lab=vss}
C {pfet.sym} 480 120 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 90 0 0 {name=l33 lab=q1b}
C {lab_pin.sym} 460 120 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 500 150 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 120 0 0 {name=l36 lab=vdd}
C {nfet.sym} 640 120 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 90 0 0 {name=l37 lab=q1b}
C {lab_pin.sym} 620 120 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 660 150 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 660 120 0 0 {name=l40 lab=vss}
C {nfet.sym} 800 120 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 90 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 780 120 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 820 150 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l44 lab=vss}
T {Evaluate nmos at 3 fin and output nmos at 1 fin, so the held output dips little at the clock edge} 960 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=N12 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 210 0 0 {name=l45 lab=x2}
C {lab_pin.sym} -20 240 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=a2}
C {lab_pin.sym} 20 240 0 0 {name=l48 lab=vdd}
C {pfet.sym} 160 240 0 0 {name=N13 model=pmos_lvt nfin=3}
C {lab_pin.sym} 180 210 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 140 240 0 0 {name=l50 lab=q1b}
C {lab_pin.sym} 180 270 0 0 {name=l51 lab=e2}
C {lab_pin.sym} 180 240 0 0 {name=l52 lab=vdd}
C {pfet.sym} 320 240 0 0 {name=N14 model=pmos_lvt nfin=3}
C {lab_pin.sym} 340 210 0 0 {name=l53 lab=e2}
C {lab_pin.sym} 300 240 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 340 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l56 lab=vdd}
C {nfet.sym} 480 240 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 210 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 460 240 0 0 {name=l58 lab=q1b}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l60 lab=vss}
C {nfet.sym} 640 240 0 0 {name=N16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 210 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 620 240 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 660 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l64 lab=vss}
T {F2 samples not(q1b + rst) with a three-high pull-up at 3 fin. Reset enters only here, so the release waits for a clock edge} 800 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=N17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 330 0 0 {name=l65 lab=y2}
C {lab_pin.sym} -20 360 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 20 390 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l68 lab=vdd}
C {nfet.sym} 160 360 0 0 {name=N18 model=nmos_lvt nfin=3}
C {lab_pin.sym} 180 330 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 140 360 0 0 {name=l70 lab=x2}
C {lab_pin.sym} 180 390 0 0 {name=l71 lab=c2}
C {lab_pin.sym} 180 360 0 0 {name=l72 lab=vss}
C {nfet.sym} 320 360 0 0 {name=N19 model=nmos_lvt nfin=3}
C {lab_pin.sym} 340 330 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 300 360 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 340 390 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 340 360 0 0 {name=l76 lab=vss}
C {pfet.sym} 480 360 0 0 {name=N20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 330 0 0 {name=l77 lab=q2}
C {lab_pin.sym} 460 360 0 0 {name=l78 lab=y2}
C {lab_pin.sym} 500 390 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 500 360 0 0 {name=l80 lab=vdd}
C {nfet.sym} 640 360 0 0 {name=N21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 330 0 0 {name=l81 lab=q2}
C {lab_pin.sym} 620 360 0 0 {name=l82 lab=y2}
C {lab_pin.sym} 660 390 0 0 {name=l83 lab=d2}
C {lab_pin.sym} 660 360 0 0 {name=l84 lab=vss}
C {nfet.sym} 800 360 0 0 {name=N22 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 330 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 780 360 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 820 390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l88 lab=vss}
T {Stages sized as in F1. q2 drives F3 and the pck buffer} 960 350 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 450 0 0 {name=l89 lab=x3}
C {lab_pin.sym} -20 480 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 20 510 0 0 {name=l91 lab=a3}
C {lab_pin.sym} 20 480 0 0 {name=l92 lab=vdd}
C {pfet.sym} 160 480 0 0 {name=N24 model=pmos_lvt nfin=2}
C {lab_pin.sym} 180 450 0 0 {name=l93 lab=a3}
C {lab_pin.sym} 140 480 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 180 510 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l96 lab=vdd}
C {pfet.sym} 320 480 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 450 0 0 {name=l97 lab=a3}
C {lab_pin.sym} 300 480 0 0 {name=l98 lab=mc}
C {lab_pin.sym} 340 510 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l100 lab=vdd}
C {nfet.sym} 480 480 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 450 0 0 {name=l101 lab=x3}
C {lab_pin.sym} 460 480 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 500 510 0 0 {name=l103 lab=b3}
C {lab_pin.sym} 500 480 0 0 {name=l104 lab=vss}
C {nfet.sym} 640 480 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 450 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 620 480 0 0 {name=l106 lab=mc}
C {lab_pin.sym} 660 510 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l108 lab=vss}
T {F3 samples not(q2 mc) at 2 fin, clock pmos next to x3} 800 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l109 lab=y3}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l112 lab=vdd}
C {nfet.sym} 160 600 0 0 {name=N29 model=nmos_lvt nfin=3}
C {lab_pin.sym} 180 570 0 0 {name=l113 lab=y3}
C {lab_pin.sym} 140 600 0 0 {name=l114 lab=x3}
C {lab_pin.sym} 180 630 0 0 {name=l115 lab=c3}
C {lab_pin.sym} 180 600 0 0 {name=l116 lab=vss}
C {nfet.sym} 320 600 0 0 {name=N30 model=nmos_lvt nfin=3}
C {lab_pin.sym} 340 570 0 0 {name=l117 lab=c3}
C {lab_pin.sym} 300 600 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 340 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l120 lab=vss}
C {pfet.sym} 480 600 0 0 {name=N31 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 570 0 0 {name=l121 lab=q3b}
C {lab_pin.sym} 460 600 0 0 {name=l122 lab=y3}
C {lab_pin.sym} 500 630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l124 lab=vdd}
C {nfet.sym} 640 600 0 0 {name=N32 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l125 lab=q3b}
C {lab_pin.sym} 620 600 0 0 {name=l126 lab=y3}
C {lab_pin.sym} 660 630 0 0 {name=l127 lab=d3}
C {lab_pin.sym} 660 600 0 0 {name=l128 lab=vss}
C {nfet.sym} 800 600 0 0 {name=N33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l129 lab=d3}
C {lab_pin.sym} 780 600 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 820 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l132 lab=vss}
T {Stages sized as in F1} 960 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=N34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l133 lab=q2b}
C {lab_pin.sym} -20 720 0 0 {name=l134 lab=q2}
C {lab_pin.sym} 20 750 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l136 lab=vdd}
C {nfet.sym} 160 720 0 0 {name=N35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 690 0 0 {name=l137 lab=q2b}
C {lab_pin.sym} 140 720 0 0 {name=l138 lab=q2}
C {lab_pin.sym} 180 750 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 180 720 0 0 {name=l140 lab=vss}
C {pfet.sym} 320 720 0 0 {name=N36 model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 690 0 0 {name=l141 lab=pck}
C {lab_pin.sym} 300 720 0 0 {name=l142 lab=q2b}
C {lab_pin.sym} 340 750 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l144 lab=vdd}
C {nfet.sym} 480 720 0 0 {name=N37 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 690 0 0 {name=l145 lab=pck}
C {lab_pin.sym} 460 720 0 0 {name=l146 lab=q2b}
C {lab_pin.sym} 500 750 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l148 lab=vss}
T {A 1 fin inverter keeps the load on q2 small, the 2 fin one drives 16 clocked gates in the counters} 640 710 0 0 0.2 0.2 {}
C {wire.sym} -600 0 0 0 {name=CW1}
C {lab_pin.sym} -600 0 0 0 {name=l149 lab=x1}
C {wire.sym} -700 0 0 0 {name=CW2}
C {lab_pin.sym} -700 0 0 0 {name=l150 lab=a1}
C {wire.sym} -800 0 0 0 {name=CW3}
C {lab_pin.sym} -800 0 0 0 {name=l151 lab=q2b}
C {wire.sym} -900 0 0 0 {name=CW4}
C {lab_pin.sym} -900 0 0 0 {name=l152 lab=q3b}
C {wire.sym} -1000 0 0 0 {name=CW5}
C {lab_pin.sym} -1000 0 0 0 {name=l153 lab=b1}
C {wire.sym} -1100 0 0 0 {name=CW6}
C {lab_pin.sym} -1100 0 0 0 {name=l154 lab=y1}
C {wire.sym} -1200 0 0 0 {name=CW7}
C {lab_pin.sym} -1200 0 0 0 {name=l155 lab=c1}
C {wire.sym} -1300 0 0 0 {name=CW8}
C {lab_pin.sym} -1300 0 0 0 {name=l156 lab=q1b}
C {wire.sym} -600 100 0 0 {name=CW9}
C {lab_pin.sym} -600 100 0 0 {name=l157 lab=d1}
C {wire.sym} -700 100 0 0 {name=CW10}
C {lab_pin.sym} -700 100 0 0 {name=l158 lab=x2}
C {wire.sym} -800 100 0 0 {name=CW11}
C {lab_pin.sym} -800 100 0 0 {name=l159 lab=a2}
C {wire.sym} -900 100 0 0 {name=CW12}
C {lab_pin.sym} -900 100 0 0 {name=l160 lab=e2}
C {wire.sym} -1000 100 0 0 {name=CW13}
C {lab_pin.sym} -1000 100 0 0 {name=l161 lab=y2}
C {wire.sym} -1100 100 0 0 {name=CW14}
C {lab_pin.sym} -1100 100 0 0 {name=l162 lab=c2}
C {wire.sym} -1200 100 0 0 {name=CW15}
C {lab_pin.sym} -1200 100 0 0 {name=l163 lab=q2}
C {wire.sym} -1300 100 0 0 {name=CW16}
C {lab_pin.sym} -1300 100 0 0 {name=l164 lab=d2}
C {wire.sym} -600 200 0 0 {name=CW17}
C {lab_pin.sym} -600 200 0 0 {name=l165 lab=x3}
C {wire.sym} -700 200 0 0 {name=CW18}
C {lab_pin.sym} -700 200 0 0 {name=l166 lab=a3}
C {wire.sym} -800 200 0 0 {name=CW19}
C {lab_pin.sym} -800 200 0 0 {name=l167 lab=b3}
C {wire.sym} -900 200 0 0 {name=CW20}
C {lab_pin.sym} -900 200 0 0 {name=l168 lab=y3}
C {wire.sym} -1000 200 0 0 {name=CW21}
C {lab_pin.sym} -1000 200 0 0 {name=l169 lab=c3}
C {wire.sym} -1100 200 0 0 {name=CW22}
C {lab_pin.sym} -1100 200 0 0 {name=l170 lab=d3}
C {wire.sym} -1200 200 0 0 {name=CW23}
C {lab_pin.sym} -1200 200 0 0 {name=l171 lab=pck}
T {Wire load cw on every local net} -1300 -60 0 0 0.2 0.2 {}
