v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf.sch    series-RC loop filter, R trim legs, preset switch} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vpre}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=cal_en}
C {ipin.sym} -400 0 0 0 {name=p6 lab=rc0}
C {ipin.sym} -400 40 0 0 {name=p7 lab=rc1}
C {ipin.sym} -400 80 0 0 {name=p8 lab=rc2}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l101 lab=c1top}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l102 lab=cal_b}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l103 lab=cal_n}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l104 lab=cal_t}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l105 lab=leg0}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l106 lab=leg1}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l107 lab=leg2}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l108 lab=rc0_b}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l109 lab=rc1_b}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l110 lab=rc2_b}
T {filter capacitors and fixed resistor leg} 0 180 0 0 0.4 0.4 {}
C {cap.sym} 200 300 0 0 {name=C1 value=133p}
C {lab_pin.sym} 200 270 0 0 {name=l1 lab=c1top}
C {lab_pin.sym} 200 330 0 0 {name=l2 lab=vss}
T {133 pF: integrating cap, zero at fc/4} 240 340 0 0 0.2 0.2 {}
C {cap.sym} 620 300 0 0 {name=C2 value=5.6p}
C {lab_pin.sym} 620 270 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 620 330 0 0 {name=l4 lab=vss}
T {5.6 pF: ripple pole near 6 fc} 660 340 0 0 0.2 0.2 {}
C {res.sym} 1040 300 0 0 {name=R0 value=1.875k}
C {lab_pin.sym} 1040 270 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 1040 330 0 0 {name=l6 lab=c1top}
T {1.875 kohm: k = 0.64 leg, always in} 1080 340 0 0 0.2 0.2 {}
T {trim leg rc0: 10k through a transmission gate} 0 480 0 0 0.4 0.4 {}
C {res.sym} 200 600 0 0 {name=R1 value=10k}
C {lab_pin.sym} 200 570 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 200 630 0 0 {name=l8 lab=leg0}
T {10k: adds 0.12 of the 1.2 kohm conductance} 240 640 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=NT0N model=nmos_lvt nfin=40}
C {lab_pin.sym} 640 570 0 0 {name=l9 lab=leg0}
C {lab_pin.sym} 600 600 0 0 {name=l10 lab=rc0}
C {lab_pin.sym} 640 630 0 0 {name=l11 lab=c1top}
C {lab_pin.sym} 640 600 0 0 {name=l12 lab=vss}
T {40 fin: on-resistance about 2 % of the leg at vctrl mid} 660 640 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=NT0P model=pmos_lvt nfin=40}
C {lab_pin.sym} 1060 570 0 0 {name=l13 lab=leg0}
C {lab_pin.sym} 1020 600 0 0 {name=l14 lab=rc0_b}
C {lab_pin.sym} 1060 630 0 0 {name=l15 lab=c1top}
C {lab_pin.sym} 1060 600 0 0 {name=l16 lab=vdd}
T {40 fin: matches the NMOS half} 1080 640 0 0 0.2 0.2 {}
C {pfet.sym} 1460 600 0 0 {name=NI0P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 570 0 0 {name=l17 lab=rc0_b}
C {lab_pin.sym} 1440 600 0 0 {name=l18 lab=rc0}
C {lab_pin.sym} 1480 630 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l20 lab=vdd}
T {1 fin: local complement} 1500 640 0 0 0.2 0.2 {}
C {nfet.sym} 1880 600 0 0 {name=NI0N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 570 0 0 {name=l21 lab=rc0_b}
C {lab_pin.sym} 1860 600 0 0 {name=l22 lab=rc0}
C {lab_pin.sym} 1900 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1900 600 0 0 {name=l24 lab=vss}
T {1 fin: local complement} 1920 640 0 0 0.2 0.2 {}
T {trim leg rc1: 5k through a transmission gate} 0 780 0 0 0.4 0.4 {}
C {res.sym} 200 900 0 0 {name=R2 value=5k}
C {lab_pin.sym} 200 870 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 200 930 0 0 {name=l26 lab=leg1}
T {5k: adds 0.24 of the 1.2 kohm conductance} 240 940 0 0 0.2 0.2 {}
C {nfet.sym} 620 900 0 0 {name=NT1N model=nmos_lvt nfin=80}
C {lab_pin.sym} 640 870 0 0 {name=l27 lab=leg1}
C {lab_pin.sym} 600 900 0 0 {name=l28 lab=rc1}
C {lab_pin.sym} 640 930 0 0 {name=l29 lab=c1top}
C {lab_pin.sym} 640 900 0 0 {name=l30 lab=vss}
T {80 fin: on-resistance about 2 % of the leg at vctrl mid} 660 940 0 0 0.2 0.2 {}
C {pfet.sym} 1040 900 0 0 {name=NT1P model=pmos_lvt nfin=80}
C {lab_pin.sym} 1060 870 0 0 {name=l31 lab=leg1}
C {lab_pin.sym} 1020 900 0 0 {name=l32 lab=rc1_b}
C {lab_pin.sym} 1060 930 0 0 {name=l33 lab=c1top}
C {lab_pin.sym} 1060 900 0 0 {name=l34 lab=vdd}
T {80 fin: matches the NMOS half} 1080 940 0 0 0.2 0.2 {}
C {pfet.sym} 1460 900 0 0 {name=NI1P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 870 0 0 {name=l35 lab=rc1_b}
C {lab_pin.sym} 1440 900 0 0 {name=l36 lab=rc1}
C {lab_pin.sym} 1480 930 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l38 lab=vdd}
T {1 fin: local complement} 1500 940 0 0 0.2 0.2 {}
C {nfet.sym} 1880 900 0 0 {name=NI1N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 870 0 0 {name=l39 lab=rc1_b}
C {lab_pin.sym} 1860 900 0 0 {name=l40 lab=rc1}
C {lab_pin.sym} 1900 930 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1900 900 0 0 {name=l42 lab=vss}
T {1 fin: local complement} 1920 940 0 0 0.2 0.2 {}
T {trim leg rc2: 2.5k through a transmission gate} 0 1080 0 0 0.4 0.4 {}
C {res.sym} 200 1200 0 0 {name=R3 value=2.5k}
C {lab_pin.sym} 200 1170 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 200 1230 0 0 {name=l44 lab=leg2}
T {2.5k: adds 0.48 of the 1.2 kohm conductance} 240 1240 0 0 0.2 0.2 {}
C {nfet.sym} 620 1200 0 0 {name=NT2N model=nmos_lvt nfin=160}
C {lab_pin.sym} 640 1170 0 0 {name=l45 lab=leg2}
C {lab_pin.sym} 600 1200 0 0 {name=l46 lab=rc2}
C {lab_pin.sym} 640 1230 0 0 {name=l47 lab=c1top}
C {lab_pin.sym} 640 1200 0 0 {name=l48 lab=vss}
T {160 fin: on-resistance about 2 % of the leg at vctrl mid} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1200 0 0 {name=NT2P model=pmos_lvt nfin=160}
C {lab_pin.sym} 1060 1170 0 0 {name=l49 lab=leg2}
C {lab_pin.sym} 1020 1200 0 0 {name=l50 lab=rc2_b}
C {lab_pin.sym} 1060 1230 0 0 {name=l51 lab=c1top}
C {lab_pin.sym} 1060 1200 0 0 {name=l52 lab=vdd}
T {160 fin: matches the NMOS half} 1080 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1460 1200 0 0 {name=NI2P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1170 0 0 {name=l53 lab=rc2_b}
C {lab_pin.sym} 1440 1200 0 0 {name=l54 lab=rc2}
C {lab_pin.sym} 1480 1230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l56 lab=vdd}
T {1 fin: local complement} 1500 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1880 1200 0 0 {name=NI2N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 1170 0 0 {name=l57 lab=rc2_b}
C {lab_pin.sym} 1860 1200 0 0 {name=l58 lab=rc2}
C {lab_pin.sym} 1900 1230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l60 lab=vss}
T {1 fin: local complement} 1920 1240 0 0 0.2 0.2 {}
T {preset switches: vpre onto C1 and vctrl while cal_en} 0 1380 0 0 0.4 0.4 {}
C {nfet.sym} 200 1500 0 0 {name=NPCN model=nmos_lvt nfin=1200}
C {lab_pin.sym} 220 1470 0 0 {name=l61 lab=c1top}
C {lab_pin.sym} 180 1500 0 0 {name=l62 lab=cal_t}
C {lab_pin.sym} 220 1530 0 0 {name=l63 lab=vpre}
C {lab_pin.sym} 220 1500 0 0 {name=l64 lab=vss}
T {1200 fin: 7 ohm with the PMOS half (12 at ss), C1 settles in 20 ns} 240 1540 0 0 0.2 0.2 {}
C {pfet.sym} 620 1500 0 0 {name=NPCP model=pmos_lvt nfin=1200}
C {lab_pin.sym} 640 1470 0 0 {name=l65 lab=c1top}
C {lab_pin.sym} 600 1500 0 0 {name=l66 lab=cal_b}
C {lab_pin.sym} 640 1530 0 0 {name=l67 lab=vpre}
C {lab_pin.sym} 640 1500 0 0 {name=l68 lab=vdd}
T {1200 fin: matches the NMOS half} 660 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1500 0 0 {name=NPVN model=nmos_lvt nfin=40}
C {lab_pin.sym} 1060 1470 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 1020 1500 0 0 {name=l70 lab=cal_t}
C {lab_pin.sym} 1060 1530 0 0 {name=l71 lab=vpre}
C {lab_pin.sym} 1060 1500 0 0 {name=l72 lab=vss}
T {40 fin: presets C2 directly, about 200 ohm} 1080 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1460 1500 0 0 {name=NPVP model=pmos_lvt nfin=40}
C {lab_pin.sym} 1480 1470 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 1440 1500 0 0 {name=l74 lab=cal_b}
C {lab_pin.sym} 1480 1530 0 0 {name=l75 lab=vpre}
C {lab_pin.sym} 1480 1500 0 0 {name=l76 lab=vdd}
T {40 fin: matches the NMOS half} 1500 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1500 0 0 {name=NICP model=pmos_lvt nfin=4}
C {lab_pin.sym} 1900 1470 0 0 {name=l77 lab=cal_n}
C {lab_pin.sym} 1860 1500 0 0 {name=l78 lab=cal_en}
C {lab_pin.sym} 1900 1530 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1900 1500 0 0 {name=l80 lab=vdd}
T {4 fin: light load on the logic output} 1920 1540 0 0 0.2 0.2 {}
C {nfet.sym} 2300 1500 0 0 {name=NICN model=nmos_lvt nfin=4}
C {lab_pin.sym} 2320 1470 0 0 {name=l81 lab=cal_n}
C {lab_pin.sym} 2280 1500 0 0 {name=l82 lab=cal_en}
C {lab_pin.sym} 2320 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2320 1500 0 0 {name=l84 lab=vss}
T {4 fin: light load on the logic output} 2340 1540 0 0 0.2 0.2 {}
C {pfet.sym} 200 1800 0 0 {name=NITP model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 1770 0 0 {name=l85 lab=cal_t}
C {lab_pin.sym} 180 1800 0 0 {name=l86 lab=cal_n}
C {lab_pin.sym} 220 1830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l88 lab=vdd}
T {16 fin: drives the 1240 NMOS switch fins} 240 1840 0 0 0.2 0.2 {}
C {nfet.sym} 620 1800 0 0 {name=NITN model=nmos_lvt nfin=16}
C {lab_pin.sym} 640 1770 0 0 {name=l89 lab=cal_t}
C {lab_pin.sym} 600 1800 0 0 {name=l90 lab=cal_n}
C {lab_pin.sym} 640 1830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 640 1800 0 0 {name=l92 lab=vss}
T {16 fin: drives the 1240 NMOS switch fins} 660 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=NIBP model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 1770 0 0 {name=l93 lab=cal_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l94 lab=cal_t}
C {lab_pin.sym} 1060 1830 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l96 lab=vdd}
T {16 fin: drives the 1240 PMOS switch fins} 1080 1840 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1800 0 0 {name=NIBN model=nmos_lvt nfin=16}
C {lab_pin.sym} 1480 1770 0 0 {name=l97 lab=cal_b}
C {lab_pin.sym} 1440 1800 0 0 {name=l98 lab=cal_t}
C {lab_pin.sym} 1480 1830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l100 lab=vss}
T {16 fin: drives the 1240 PMOS switch fins} 1500 1840 0 0 0.2 0.2 {}
