v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vreg}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b3}
C {opin.sym} -400 240 0 0 {name=p7 lab=osc}
C {pfet.sym} 0 -200 0 0 {name=NP1 model=pmos_lvt nfin=1000}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=n2}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vreg}
T {1000 fin: 3.9 mW at 7.5 GHz tt} 40 -210 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=1000}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {1000 fin: matches the PMOS} 40 -10 0 0 0.15 0.15 {}
C {wire.sym} 100 -100 0 0 {name=CW1}
C {lab_pin.sym} 100 -100 0 0 {name=l9 lab=n2}
C {cap.sym} 200 -100 0 0 {name=C10 value=320f}
C {lab_pin.sym} 200 -130 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 200 -70 0 0 {name=l11 lab=vss}
T {320f: band 0 above 7.5 GHz at ss_cold, vmid} 240 -110 0 0 0.15 0.15 {}
C {cap.sym} 350 -100 0 0 {name=C11 value=105f}
C {lab_pin.sym} 350 -130 0 0 {name=l12 lab=n2}
C {lab_pin.sym} 350 -70 0 0 {name=l13 lab=n2_c0}
T {105f unit: band 15 under 5 GHz at ff_hot, vmid} 390 -110 0 0 0.15 0.15 {}
C {nfet.sym} 330 30 0 0 {name=NS10 model=nmos_lvt nfin=210}
C {lab_pin.sym} 350 0 0 0 {name=l14 lab=n2_c0}
C {lab_pin.sym} 310 30 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 350 60 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 350 30 0 0 {name=l17 lab=vss}
T {210 fin per unit: Ron*Cu near 2.7 ps} 370 20 0 0 0.15 0.15 {}
C {wire.sym} 410 30 0 0 {name=CW2}
C {lab_pin.sym} 410 30 0 0 {name=l18 lab=n2_c0}
C {cap.sym} 550 -100 0 0 {name=C12 value=210f}
C {lab_pin.sym} 550 -130 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 550 -70 0 0 {name=l20 lab=n2_c1}
C {nfet.sym} 530 30 0 0 {name=NS11 model=nmos_lvt nfin=420}
C {lab_pin.sym} 550 0 0 0 {name=l21 lab=n2_c1}
C {lab_pin.sym} 510 30 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 550 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 550 30 0 0 {name=l24 lab=vss}
C {wire.sym} 610 30 0 0 {name=CW3}
C {lab_pin.sym} 610 30 0 0 {name=l25 lab=n2_c1}
C {cap.sym} 750 -100 0 0 {name=C13 value=420f}
C {lab_pin.sym} 750 -130 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 750 -70 0 0 {name=l27 lab=n2_c2}
C {nfet.sym} 730 30 0 0 {name=NS12 model=nmos_lvt nfin=840}
C {lab_pin.sym} 750 0 0 0 {name=l28 lab=n2_c2}
C {lab_pin.sym} 710 30 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 750 60 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 750 30 0 0 {name=l31 lab=vss}
C {wire.sym} 810 30 0 0 {name=CW4}
C {lab_pin.sym} 810 30 0 0 {name=l32 lab=n2_c2}
C {cap.sym} 950 -100 0 0 {name=C14 value=840f}
C {lab_pin.sym} 950 -130 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 950 -70 0 0 {name=l34 lab=n2_c3}
C {nfet.sym} 930 30 0 0 {name=NS13 model=nmos_lvt nfin=1680}
C {lab_pin.sym} 950 0 0 0 {name=l35 lab=n2_c3}
C {lab_pin.sym} 910 30 0 0 {name=l36 lab=b3}
C {lab_pin.sym} 950 60 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 950 30 0 0 {name=l38 lab=vss}
C {wire.sym} 1010 30 0 0 {name=CW5}
C {lab_pin.sym} 1010 30 0 0 {name=l39 lab=n2_c3}
C {pfet.sym} 1200 -200 0 0 {name=NP2 model=pmos_lvt nfin=1000}
C {lab_pin.sym} 1220 -230 0 0 {name=l40 lab=n3}
C {lab_pin.sym} 1180 -200 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 1220 -170 0 0 {name=l42 lab=vreg}
C {lab_pin.sym} 1220 -200 0 0 {name=l43 lab=vreg}
C {nfet.sym} 1200 0 0 0 {name=NN2 model=nmos_lvt nfin=1000}
C {lab_pin.sym} 1220 -30 0 0 {name=l44 lab=n3}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l47 lab=vss}
C {wire.sym} 1300 -100 0 0 {name=CW6}
C {lab_pin.sym} 1300 -100 0 0 {name=l48 lab=n3}
C {cap.sym} 1400 -100 0 0 {name=C20 value=320f}
C {lab_pin.sym} 1400 -130 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 1400 -70 0 0 {name=l50 lab=vss}
C {cap.sym} 1550 -100 0 0 {name=C21 value=105f}
C {lab_pin.sym} 1550 -130 0 0 {name=l51 lab=n3}
C {lab_pin.sym} 1550 -70 0 0 {name=l52 lab=n3_c0}
C {nfet.sym} 1530 30 0 0 {name=NS20 model=nmos_lvt nfin=210}
C {lab_pin.sym} 1550 0 0 0 {name=l53 lab=n3_c0}
C {lab_pin.sym} 1510 30 0 0 {name=l54 lab=b0}
C {lab_pin.sym} 1550 60 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1550 30 0 0 {name=l56 lab=vss}
C {wire.sym} 1610 30 0 0 {name=CW7}
C {lab_pin.sym} 1610 30 0 0 {name=l57 lab=n3_c0}
C {cap.sym} 1750 -100 0 0 {name=C22 value=210f}
C {lab_pin.sym} 1750 -130 0 0 {name=l58 lab=n3}
C {lab_pin.sym} 1750 -70 0 0 {name=l59 lab=n3_c1}
C {nfet.sym} 1730 30 0 0 {name=NS21 model=nmos_lvt nfin=420}
C {lab_pin.sym} 1750 0 0 0 {name=l60 lab=n3_c1}
C {lab_pin.sym} 1710 30 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 1750 60 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1750 30 0 0 {name=l63 lab=vss}
C {wire.sym} 1810 30 0 0 {name=CW8}
C {lab_pin.sym} 1810 30 0 0 {name=l64 lab=n3_c1}
C {cap.sym} 1950 -100 0 0 {name=C23 value=420f}
C {lab_pin.sym} 1950 -130 0 0 {name=l65 lab=n3}
C {lab_pin.sym} 1950 -70 0 0 {name=l66 lab=n3_c2}
C {nfet.sym} 1930 30 0 0 {name=NS22 model=nmos_lvt nfin=840}
C {lab_pin.sym} 1950 0 0 0 {name=l67 lab=n3_c2}
C {lab_pin.sym} 1910 30 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 1950 60 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1950 30 0 0 {name=l70 lab=vss}
C {wire.sym} 2010 30 0 0 {name=CW9}
C {lab_pin.sym} 2010 30 0 0 {name=l71 lab=n3_c2}
C {cap.sym} 2150 -100 0 0 {name=C24 value=840f}
C {lab_pin.sym} 2150 -130 0 0 {name=l72 lab=n3}
C {lab_pin.sym} 2150 -70 0 0 {name=l73 lab=n3_c3}
C {nfet.sym} 2130 30 0 0 {name=NS23 model=nmos_lvt nfin=1680}
C {lab_pin.sym} 2150 0 0 0 {name=l74 lab=n3_c3}
C {lab_pin.sym} 2110 30 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 2150 60 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2150 30 0 0 {name=l77 lab=vss}
C {wire.sym} 2210 30 0 0 {name=CW10}
C {lab_pin.sym} 2210 30 0 0 {name=l78 lab=n3_c3}
C {pfet.sym} 2400 -200 0 0 {name=NP3 model=pmos_lvt nfin=1000}
C {lab_pin.sym} 2420 -230 0 0 {name=l79 lab=n1}
C {lab_pin.sym} 2380 -200 0 0 {name=l80 lab=n3}
C {lab_pin.sym} 2420 -170 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 2420 -200 0 0 {name=l82 lab=vreg}
C {nfet.sym} 2400 0 0 0 {name=NN3 model=nmos_lvt nfin=1000}
C {lab_pin.sym} 2420 -30 0 0 {name=l83 lab=n1}
C {lab_pin.sym} 2380 0 0 0 {name=l84 lab=n3}
C {lab_pin.sym} 2420 30 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l86 lab=vss}
C {wire.sym} 2500 -100 0 0 {name=CW11}
C {lab_pin.sym} 2500 -100 0 0 {name=l87 lab=n1}
C {cap.sym} 2600 -100 0 0 {name=C30 value=320f}
C {lab_pin.sym} 2600 -130 0 0 {name=l88 lab=n1}
C {lab_pin.sym} 2600 -70 0 0 {name=l89 lab=vss}
C {cap.sym} 2750 -100 0 0 {name=C31 value=105f}
C {lab_pin.sym} 2750 -130 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 2750 -70 0 0 {name=l91 lab=n1_c0}
C {nfet.sym} 2730 30 0 0 {name=NS30 model=nmos_lvt nfin=210}
C {lab_pin.sym} 2750 0 0 0 {name=l92 lab=n1_c0}
C {lab_pin.sym} 2710 30 0 0 {name=l93 lab=b0}
C {lab_pin.sym} 2750 60 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2750 30 0 0 {name=l95 lab=vss}
C {wire.sym} 2810 30 0 0 {name=CW12}
C {lab_pin.sym} 2810 30 0 0 {name=l96 lab=n1_c0}
C {cap.sym} 2950 -100 0 0 {name=C32 value=210f}
C {lab_pin.sym} 2950 -130 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 2950 -70 0 0 {name=l98 lab=n1_c1}
C {nfet.sym} 2930 30 0 0 {name=NS31 model=nmos_lvt nfin=420}
C {lab_pin.sym} 2950 0 0 0 {name=l99 lab=n1_c1}
C {lab_pin.sym} 2910 30 0 0 {name=l100 lab=b1}
C {lab_pin.sym} 2950 60 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2950 30 0 0 {name=l102 lab=vss}
C {wire.sym} 3010 30 0 0 {name=CW13}
C {lab_pin.sym} 3010 30 0 0 {name=l103 lab=n1_c1}
C {cap.sym} 3150 -100 0 0 {name=C33 value=420f}
C {lab_pin.sym} 3150 -130 0 0 {name=l104 lab=n1}
C {lab_pin.sym} 3150 -70 0 0 {name=l105 lab=n1_c2}
C {nfet.sym} 3130 30 0 0 {name=NS32 model=nmos_lvt nfin=840}
C {lab_pin.sym} 3150 0 0 0 {name=l106 lab=n1_c2}
C {lab_pin.sym} 3110 30 0 0 {name=l107 lab=b2}
C {lab_pin.sym} 3150 60 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 3150 30 0 0 {name=l109 lab=vss}
C {wire.sym} 3210 30 0 0 {name=CW14}
C {lab_pin.sym} 3210 30 0 0 {name=l110 lab=n1_c2}
C {cap.sym} 3350 -100 0 0 {name=C34 value=840f}
C {lab_pin.sym} 3350 -130 0 0 {name=l111 lab=n1}
C {lab_pin.sym} 3350 -70 0 0 {name=l112 lab=n1_c3}
C {nfet.sym} 3330 30 0 0 {name=NS33 model=nmos_lvt nfin=1680}
C {lab_pin.sym} 3350 0 0 0 {name=l113 lab=n1_c3}
C {lab_pin.sym} 3310 30 0 0 {name=l114 lab=b3}
C {lab_pin.sym} 3350 60 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3350 30 0 0 {name=l116 lab=vss}
C {wire.sym} 3410 30 0 0 {name=CW15}
C {lab_pin.sym} 3410 30 0 0 {name=l117 lab=n1_c3}
C {pfet.sym} 0 400 0 0 {name=NPO model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=l118 lab=osc}
C {lab_pin.sym} -20 400 0 0 {name=l119 lab=n1}
C {lab_pin.sym} 20 430 0 0 {name=l120 lab=vreg}
C {lab_pin.sym} 20 400 0 0 {name=l121 lab=vreg}
T {16 fin isolation: lvlrest load off the ring} 40 390 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NNO model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 570 0 0 {name=l122 lab=osc}
C {lab_pin.sym} -20 600 0 0 {name=l123 lab=n1}
C {lab_pin.sym} 20 630 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l125 lab=vss}
C {wire.sym} 100 500 0 0 {name=CW16}
C {lab_pin.sym} 100 500 0 0 {name=l126 lab=osc}
T {ring.sch    three-stage ring with 4-bit band capacitors} -400 -600 0 0 0.4 0.4 {}
