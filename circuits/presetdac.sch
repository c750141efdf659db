v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presetdac.sch    5-bit preset DAC below vmid, low-impedance buffer} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vmid}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=f0}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=f1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=f2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=f3}
C {ipin.sym} -400 80 0 0 {name=p8 lab=f4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=ib}
C {opin.sym} -400 160 0 0 {name=p10 lab=vpre}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l95 lab=drive}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l96 lab=load}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l97 lab=pbias}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l98 lab=snub}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l99 lab=step0}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l100 lab=step1}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l101 lab=step2}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l102 lab=step3}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l103 lab=step4}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l104 lab=sum}
C {wire.sym} -700 200 0 0 {name=CW11}
C {lab_pin.sym} -700 200 0 0 {name=l105 lab=tail}
C {wire.sym} -700 240 0 0 {name=CW12}
C {lab_pin.sym} -700 240 0 0 {name=l106 lab=vpre}
T {bias: 10 uA on ib} 0 180 0 0 0.4 0.4 {}
C {nfet.sym} 200 300 0 0 {name=NB0 model=nmos_lvt nfin=20}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
T {20 fin: 0.5 uA a fin} 240 340 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=NB1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 640 270 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 640 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l8 lab=vss}
T {20 fin: 10 uA into the PMOS diode} 660 340 0 0 0.2 0.2 {}
C {pfet.sym} 1040 300 0 0 {name=NB2 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1060 270 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1060 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l12 lab=vdd}
T {20 fin: 0.5 uA a fin, one fin per LSB} 1080 340 0 0 0.2 0.2 {}
T {step currents into the summing node} 0 480 0 0 0.4 0.4 {}
C {pfet.sym} 200 600 0 0 {name=NS0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l13 lab=step0}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 220 630 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l16 lab=vdd}
T {1 fin: 1 LSB of 3.2 mV} 240 640 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=NW0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 640 570 0 0 {name=l17 lab=sum}
C {lab_pin.sym} 600 600 0 0 {name=l18 lab=f0}
C {lab_pin.sym} 640 630 0 0 {name=l19 lab=step0}
C {lab_pin.sym} 640 600 0 0 {name=l20 lab=vss}
T {2 fin: 0.5 uA a fin or less, keeps the source saturated} 660 640 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=NS1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 570 0 0 {name=l21 lab=step1}
C {lab_pin.sym} 1020 600 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1060 630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l24 lab=vdd}
T {2 fin: 2 LSB of 3.2 mV} 1080 640 0 0 0.2 0.2 {}
C {nfet.sym} 1460 600 0 0 {name=NW1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 570 0 0 {name=l25 lab=sum}
C {lab_pin.sym} 1440 600 0 0 {name=l26 lab=f1}
C {lab_pin.sym} 1480 630 0 0 {name=l27 lab=step1}
C {lab_pin.sym} 1480 600 0 0 {name=l28 lab=vss}
T {2 fin: 0.5 uA a fin or less, keeps the source saturated} 1500 640 0 0 0.2 0.2 {}
C {pfet.sym} 1880 600 0 0 {name=NS2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1900 570 0 0 {name=l29 lab=step2}
C {lab_pin.sym} 1860 600 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1900 630 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l32 lab=vdd}
T {4 fin: 4 LSB of 3.2 mV} 1920 640 0 0 0.2 0.2 {}
C {nfet.sym} 2300 600 0 0 {name=NW2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2320 570 0 0 {name=l33 lab=sum}
C {lab_pin.sym} 2280 600 0 0 {name=l34 lab=f2}
C {lab_pin.sym} 2320 630 0 0 {name=l35 lab=step2}
C {lab_pin.sym} 2320 600 0 0 {name=l36 lab=vss}
T {4 fin: 0.5 uA a fin or less, keeps the source saturated} 2340 640 0 0 0.2 0.2 {}
C {pfet.sym} 200 900 0 0 {name=NS3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 870 0 0 {name=l37 lab=step3}
C {lab_pin.sym} 180 900 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 220 930 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l40 lab=vdd}
T {8 fin: 8 LSB of 3.2 mV} 240 940 0 0 0.2 0.2 {}
C {nfet.sym} 620 900 0 0 {name=NW3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 640 870 0 0 {name=l41 lab=sum}
C {lab_pin.sym} 600 900 0 0 {name=l42 lab=f3}
C {lab_pin.sym} 640 930 0 0 {name=l43 lab=step3}
C {lab_pin.sym} 640 900 0 0 {name=l44 lab=vss}
T {8 fin: 0.5 uA a fin or less, keeps the source saturated} 660 940 0 0 0.2 0.2 {}
C {pfet.sym} 1040 900 0 0 {name=NS4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 870 0 0 {name=l45 lab=step4}
C {lab_pin.sym} 1020 900 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1060 930 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 900 0 0 {name=l48 lab=vdd}
T {16 fin: 16 LSB of 3.2 mV} 1080 940 0 0 0.2 0.2 {}
C {nfet.sym} 1460 900 0 0 {name=NW4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1480 870 0 0 {name=l49 lab=sum}
C {lab_pin.sym} 1440 900 0 0 {name=l50 lab=f4}
C {lab_pin.sym} 1480 930 0 0 {name=l51 lab=step4}
C {lab_pin.sym} 1480 900 0 0 {name=l52 lab=vss}
T {16 fin: 0.5 uA a fin or less, keeps the source saturated} 1500 940 0 0 0.2 0.2 {}
C {res.sym} 1880 900 0 0 {name=RF value=5.3k}
C {lab_pin.sym} 1880 870 0 0 {name=l53 lab=sum}
C {lab_pin.sym} 1880 930 0 0 {name=l54 lab=vpre}
T {5.3 kohm: 0.61 uA a step gives 3.2 mV, 100 mV over 31 steps} 1920 940 0 0 0.2 0.2 {}
T {OTA: summing node held at vmid} 0 1080 0 0 0.4 0.4 {}
C {nfet.sym} 200 1200 0 0 {name=NT model=nmos_lvt nfin=200}
C {lab_pin.sym} 220 1170 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 180 1200 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 220 1230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l58 lab=vss}
T {200 fin: 100 uA tail} 240 1240 0 0 0.2 0.2 {}
C {nfet.sym} 620 1200 0 0 {name=NA1 model=nmos_lvt nfin=140}
C {lab_pin.sym} 640 1170 0 0 {name=l59 lab=load}
C {lab_pin.sym} 600 1200 0 0 {name=l60 lab=sum}
C {lab_pin.sym} 640 1230 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 640 1200 0 0 {name=l62 lab=vss}
T {140 fin: weak inversion for gm/I, leaves tail headroom at ss} 660 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=NA2 model=nmos_lvt nfin=140}
C {lab_pin.sym} 1060 1170 0 0 {name=l63 lab=drive}
C {lab_pin.sym} 1020 1200 0 0 {name=l64 lab=vmid}
C {lab_pin.sym} 1060 1230 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1060 1200 0 0 {name=l66 lab=vss}
T {140 fin: matched half} 1080 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1460 1200 0 0 {name=NL1 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1480 1170 0 0 {name=l67 lab=load}
C {lab_pin.sym} 1440 1200 0 0 {name=l68 lab=load}
C {lab_pin.sym} 1480 1230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l70 lab=vdd}
T {10 fin: mirror load} 1500 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1200 0 0 {name=NL2 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1900 1170 0 0 {name=l71 lab=drive}
C {lab_pin.sym} 1860 1200 0 0 {name=l72 lab=load}
C {lab_pin.sym} 1900 1230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=l74 lab=vdd}
T {10 fin: mirror output} 1920 1240 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1200 0 0 {name=NRP model=pmos_lvt nfin=1}
C {lab_pin.sym} 2320 1170 0 0 {name=l75 lab=drive}
C {lab_pin.sym} 2280 1200 0 0 {name=l76 lab=drive}
C {lab_pin.sym} 2320 1230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2320 1200 0 0 {name=l78 lab=vdd}
T {1 fin: replica inverter, sets drive at the output stage trip point} 2340 1240 0 0 0.2 0.2 {}
C {nfet.sym} 200 1500 0 0 {name=NRN model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l79 lab=drive}
C {lab_pin.sym} 180 1500 0 0 {name=l80 lab=drive}
C {lab_pin.sym} 220 1530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l82 lab=vss}
T {1 fin: replica inverter, low-impedance OTA load} 240 1540 0 0 0.2 0.2 {}
T {output stage: inverter, class AB} 0 1680 0 0 0.4 0.4 {}
C {pfet.sym} 200 1800 0 0 {name=NOP model=pmos_lvt nfin=120}
C {lab_pin.sym} 220 1770 0 0 {name=l83 lab=vpre}
C {lab_pin.sym} 180 1800 0 0 {name=l84 lab=drive}
C {lab_pin.sym} 220 1830 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l86 lab=vdd}
T {120 fin: 120x the replica, sources mA into C1} 240 1840 0 0 0.2 0.2 {}
C {nfet.sym} 620 1800 0 0 {name=NON model=nmos_lvt nfin=120}
C {lab_pin.sym} 640 1770 0 0 {name=l87 lab=vpre}
C {lab_pin.sym} 600 1800 0 0 {name=l88 lab=drive}
C {lab_pin.sym} 640 1830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 640 1800 0 0 {name=l90 lab=vss}
T {120 fin: 120x the replica, sinks mA from C1} 660 1840 0 0 0.2 0.2 {}
C {res.sym} 1040 1800 0 0 {name=RS value=5}
C {lab_pin.sym} 1040 1770 0 0 {name=l91 lab=vpre}
C {lab_pin.sym} 1040 1830 0 0 {name=l92 lab=snub}
T {5 ohm: damps the loop when the preset switch is open} 1080 1840 0 0 0.2 0.2 {}
C {cap.sym} 1460 1800 0 0 {name=CS value=20p}
C {lab_pin.sym} 1460 1770 0 0 {name=l93 lab=snub}
C {lab_pin.sym} 1460 1830 0 0 {name=l94 lab=vss}
T {20 pF: output load of its own while the switch is open} 1500 1840 0 0 0.2 0.2 {}
