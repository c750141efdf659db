v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presetdac.sch    6-bit preset DAC about vmid, low-impedance buffer} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vmid}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=f0}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=f1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=f2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=f3}
C {ipin.sym} -400 80 0 0 {name=p8 lab=f4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=f5}
C {ipin.sym} -400 160 0 0 {name=p10 lab=dir}
C {ipin.sym} -400 200 0 0 {name=p11 lab=ib}
C {opin.sym} -400 240 0 0 {name=p12 lab=vpre}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l1 lab=dirb}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l2 lab=sum}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l3 lab=tail}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l4 lab=load}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l5 lab=drive}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l6 lab=snub}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l7 lab=vpre}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l8 lab=gd0}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l9 lab=xd0}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l10 lab=nd0}
C {wire.sym} -700 200 0 0 {name=CW11}
C {lab_pin.sym} -700 200 0 0 {name=l11 lab=hu0}
C {wire.sym} -700 240 0 0 {name=CW12}
C {lab_pin.sym} -700 240 0 0 {name=l12 lab=xu0}
C {wire.sym} -700 280 0 0 {name=CW13}
C {lab_pin.sym} -700 280 0 0 {name=l13 lab=gu0}
C {wire.sym} -700 320 0 0 {name=CW14}
C {lab_pin.sym} -700 320 0 0 {name=l14 lab=nu0}
C {wire.sym} -700 360 0 0 {name=CW15}
C {lab_pin.sym} -700 360 0 0 {name=l15 lab=gd1}
C {wire.sym} -700 400 0 0 {name=CW16}
C {lab_pin.sym} -700 400 0 0 {name=l16 lab=xd1}
C {wire.sym} -700 440 0 0 {name=CW17}
C {lab_pin.sym} -700 440 0 0 {name=l17 lab=nd1}
C {wire.sym} -700 480 0 0 {name=CW18}
C {lab_pin.sym} -700 480 0 0 {name=l18 lab=hu1}
C {wire.sym} -700 520 0 0 {name=CW19}
C {lab_pin.sym} -700 520 0 0 {name=l19 lab=xu1}
C {wire.sym} -700 560 0 0 {name=CW20}
C {lab_pin.sym} -700 560 0 0 {name=l20 lab=gu1}
C {wire.sym} -700 600 0 0 {name=CW21}
C {lab_pin.sym} -700 600 0 0 {name=l21 lab=nu1}
C {wire.sym} -700 640 0 0 {name=CW22}
C {lab_pin.sym} -700 640 0 0 {name=l22 lab=gd2}
C {wire.sym} -700 680 0 0 {name=CW23}
C {lab_pin.sym} -700 680 0 0 {name=l23 lab=xd2}
C {wire.sym} -700 720 0 0 {name=CW24}
C {lab_pin.sym} -700 720 0 0 {name=l24 lab=nd2}
C {wire.sym} -700 760 0 0 {name=CW25}
C {lab_pin.sym} -700 760 0 0 {name=l25 lab=hu2}
C {wire.sym} -700 800 0 0 {name=CW26}
C {lab_pin.sym} -700 800 0 0 {name=l26 lab=xu2}
C {wire.sym} -700 840 0 0 {name=CW27}
C {lab_pin.sym} -700 840 0 0 {name=l27 lab=gu2}
C {wire.sym} -700 880 0 0 {name=CW28}
C {lab_pin.sym} -700 880 0 0 {name=l28 lab=nu2}
C {wire.sym} -700 920 0 0 {name=CW29}
C {lab_pin.sym} -700 920 0 0 {name=l29 lab=gd3}
C {wire.sym} -700 960 0 0 {name=CW30}
C {lab_pin.sym} -700 960 0 0 {name=l30 lab=xd3}
C {wire.sym} -700 1000 0 0 {name=CW31}
C {lab_pin.sym} -700 1000 0 0 {name=l31 lab=nd3}
C {wire.sym} -700 1040 0 0 {name=CW32}
C {lab_pin.sym} -700 1040 0 0 {name=l32 lab=hu3}
C {wire.sym} -700 1080 0 0 {name=CW33}
C {lab_pin.sym} -700 1080 0 0 {name=l33 lab=xu3}
C {wire.sym} -700 1120 0 0 {name=CW34}
C {lab_pin.sym} -700 1120 0 0 {name=l34 lab=gu3}
C {wire.sym} -700 1160 0 0 {name=CW35}
C {lab_pin.sym} -700 1160 0 0 {name=l35 lab=nu3}
C {wire.sym} -700 1200 0 0 {name=CW36}
C {lab_pin.sym} -700 1200 0 0 {name=l36 lab=gd4}
C {wire.sym} -700 1240 0 0 {name=CW37}
C {lab_pin.sym} -700 1240 0 0 {name=l37 lab=xd4}
C {wire.sym} -700 1280 0 0 {name=CW38}
C {lab_pin.sym} -700 1280 0 0 {name=l38 lab=nd4}
C {wire.sym} -700 1320 0 0 {name=CW39}
C {lab_pin.sym} -700 1320 0 0 {name=l39 lab=hu4}
C {wire.sym} -700 1360 0 0 {name=CW40}
C {lab_pin.sym} -700 1360 0 0 {name=l40 lab=xu4}
C {wire.sym} -700 1400 0 0 {name=CW41}
C {lab_pin.sym} -700 1400 0 0 {name=l41 lab=gu4}
C {wire.sym} -700 1440 0 0 {name=CW42}
C {lab_pin.sym} -700 1440 0 0 {name=l42 lab=nu4}
C {wire.sym} -700 1480 0 0 {name=CW43}
C {lab_pin.sym} -700 1480 0 0 {name=l43 lab=gd5}
C {wire.sym} -700 1520 0 0 {name=CW44}
C {lab_pin.sym} -700 1520 0 0 {name=l44 lab=xd5}
C {wire.sym} -700 1560 0 0 {name=CW45}
C {lab_pin.sym} -700 1560 0 0 {name=l45 lab=nd5}
C {wire.sym} -700 1600 0 0 {name=CW46}
C {lab_pin.sym} -700 1600 0 0 {name=l46 lab=hu5}
C {wire.sym} -700 1640 0 0 {name=CW47}
C {lab_pin.sym} -700 1640 0 0 {name=l47 lab=xu5}
C {wire.sym} -700 1680 0 0 {name=CW48}
C {lab_pin.sym} -700 1680 0 0 {name=l48 lab=gu5}
C {wire.sym} -700 1720 0 0 {name=CW49}
C {lab_pin.sym} -700 1720 0 0 {name=l49 lab=nu5}
T {direction} 0 180 0 0 0.4 0.4 {}
C {pfet.sym} 200 300 0 0 {name=NDIP model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l50 lab=dirb}
C {lab_pin.sym} 180 300 0 0 {name=l51 lab=dir}
C {lab_pin.sym} 220 330 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l53 lab=vdd}
T {1 fin: local complement of dir} 240 340 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=NDIN model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 270 0 0 {name=l54 lab=dirb}
C {lab_pin.sym} 600 300 0 0 {name=l55 lab=dir}
C {lab_pin.sym} 640 330 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l57 lab=vss}
T {1 fin: local complement of dir} 660 340 0 0 0.2 0.2 {}
T {bit 0: 1 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 480 0 0 0.4 0.4 {}
C {pfet.sym} 200 600 0 0 {name=NGD0A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l58 lab=gd0}
C {lab_pin.sym} 180 600 0 0 {name=l59 lab=f0}
C {lab_pin.sym} 220 630 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l61 lab=vdd}
T {1 fin: nand of f and not dir} 240 640 0 0 0.2 0.2 {}
C {pfet.sym} 620 600 0 0 {name=NGD0B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 570 0 0 {name=l62 lab=gd0}
C {lab_pin.sym} 600 600 0 0 {name=l63 lab=dirb}
C {lab_pin.sym} 640 630 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 640 600 0 0 {name=l65 lab=vdd}
T {1 fin: nand of f and not dir} 660 640 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=NGD0C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 570 0 0 {name=l66 lab=gd0}
C {lab_pin.sym} 1020 600 0 0 {name=l67 lab=f0}
C {lab_pin.sym} 1060 630 0 0 {name=l68 lab=xd0}
C {lab_pin.sym} 1060 600 0 0 {name=l69 lab=vss}
T {2 fin: series pair of the nand} 1080 640 0 0 0.2 0.2 {}
C {nfet.sym} 1460 600 0 0 {name=NGD0D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 570 0 0 {name=l70 lab=xd0}
C {lab_pin.sym} 1440 600 0 0 {name=l71 lab=dirb}
C {lab_pin.sym} 1480 630 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l73 lab=vss}
T {2 fin: series pair of the nand} 1500 640 0 0 0.2 0.2 {}
C {pfet.sym} 1880 600 0 0 {name=NSD0 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1900 570 0 0 {name=l74 lab=nd0}
C {lab_pin.sym} 1860 600 0 0 {name=l75 lab=gd0}
C {lab_pin.sym} 1900 630 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l77 lab=vdd}
T {2 fin: two a weight, so every leg carries the same share of switch resistance} 1920 640 0 0 0.2 0.2 {}
C {res.sym} 2300 600 0 0 {name=RD0 value=465k}
C {lab_pin.sym} 2300 570 0 0 {name=l78 lab=nd0}
C {lab_pin.sym} 2300 630 0 0 {name=l79 lab=sum}
T {465k: 1 LSB of 0.2 vdd / 63 with the switch's 7.5k / 1} 2340 640 0 0 0.2 0.2 {}
C {pfet.sym} 200 900 0 0 {name=NGU0A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l80 lab=hu0}
C {lab_pin.sym} 180 900 0 0 {name=l81 lab=f0}
C {lab_pin.sym} 220 930 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l83 lab=vdd}
T {1 fin: nand of f and dir} 240 940 0 0 0.2 0.2 {}
C {pfet.sym} 620 900 0 0 {name=NGU0B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 870 0 0 {name=l84 lab=hu0}
C {lab_pin.sym} 600 900 0 0 {name=l85 lab=dir}
C {lab_pin.sym} 640 930 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 640 900 0 0 {name=l87 lab=vdd}
T {1 fin: nand of f and dir} 660 940 0 0 0.2 0.2 {}
C {nfet.sym} 1040 900 0 0 {name=NGU0C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 870 0 0 {name=l88 lab=hu0}
C {lab_pin.sym} 1020 900 0 0 {name=l89 lab=f0}
C {lab_pin.sym} 1060 930 0 0 {name=l90 lab=xu0}
C {lab_pin.sym} 1060 900 0 0 {name=l91 lab=vss}
T {2 fin: series pair of the nand} 1080 940 0 0 0.2 0.2 {}
C {nfet.sym} 1460 900 0 0 {name=NGU0D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 870 0 0 {name=l92 lab=xu0}
C {lab_pin.sym} 1440 900 0 0 {name=l93 lab=dir}
C {lab_pin.sym} 1480 930 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l95 lab=vss}
T {2 fin: series pair of the nand} 1500 940 0 0 0.2 0.2 {}
C {pfet.sym} 1880 900 0 0 {name=NGU0E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 870 0 0 {name=l96 lab=gu0}
C {lab_pin.sym} 1860 900 0 0 {name=l97 lab=hu0}
C {lab_pin.sym} 1900 930 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1900 900 0 0 {name=l99 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 940 0 0 0.2 0.2 {}
C {nfet.sym} 2300 900 0 0 {name=NGU0F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 870 0 0 {name=l100 lab=gu0}
C {lab_pin.sym} 2280 900 0 0 {name=l101 lab=hu0}
C {lab_pin.sym} 2320 930 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2320 900 0 0 {name=l103 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 940 0 0 0.2 0.2 {}
C {nfet.sym} 2720 900 0 0 {name=NSU0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2740 870 0 0 {name=l104 lab=nu0}
C {lab_pin.sym} 2700 900 0 0 {name=l105 lab=gu0}
C {lab_pin.sym} 2740 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2740 900 0 0 {name=l107 lab=vss}
T {2 fin: two a weight, so every leg carries the same share of switch resistance} 2760 940 0 0 0.2 0.2 {}
C {res.sym} 3140 900 0 0 {name=RU0 value=307.5k}
C {lab_pin.sym} 3140 870 0 0 {name=l108 lab=sum}
C {lab_pin.sym} 3140 930 0 0 {name=l109 lab=nu0}
T {307.5k: 1 LSB of 0.3 vdd / 63 with the switch's 7.5k / 1} 3180 940 0 0 0.2 0.2 {}
T {bit 1: 2 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 1200 0 0 0.4 0.4 {}
C {pfet.sym} 200 1320 0 0 {name=NGD1A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1290 0 0 {name=l110 lab=gd1}
C {lab_pin.sym} 180 1320 0 0 {name=l111 lab=f1}
C {lab_pin.sym} 220 1350 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 220 1320 0 0 {name=l113 lab=vdd}
T {1 fin: nand of f and not dir} 240 1360 0 0 0.2 0.2 {}
C {pfet.sym} 620 1320 0 0 {name=NGD1B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 1290 0 0 {name=l114 lab=gd1}
C {lab_pin.sym} 600 1320 0 0 {name=l115 lab=dirb}
C {lab_pin.sym} 640 1350 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 640 1320 0 0 {name=l117 lab=vdd}
T {1 fin: nand of f and not dir} 660 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1320 0 0 {name=NGD1C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 1290 0 0 {name=l118 lab=gd1}
C {lab_pin.sym} 1020 1320 0 0 {name=l119 lab=f1}
C {lab_pin.sym} 1060 1350 0 0 {name=l120 lab=xd1}
C {lab_pin.sym} 1060 1320 0 0 {name=l121 lab=vss}
T {2 fin: series pair of the nand} 1080 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1320 0 0 {name=NGD1D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1290 0 0 {name=l122 lab=xd1}
C {lab_pin.sym} 1440 1320 0 0 {name=l123 lab=dirb}
C {lab_pin.sym} 1480 1350 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1480 1320 0 0 {name=l125 lab=vss}
T {2 fin: series pair of the nand} 1500 1360 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1320 0 0 {name=NSD1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1900 1290 0 0 {name=l126 lab=nd1}
C {lab_pin.sym} 1860 1320 0 0 {name=l127 lab=gd1}
C {lab_pin.sym} 1900 1350 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1900 1320 0 0 {name=l129 lab=vdd}
T {4 fin: two a weight, so every leg carries the same share of switch resistance} 1920 1360 0 0 0.2 0.2 {}
C {res.sym} 2300 1320 0 0 {name=RD1 value=232.5k}
C {lab_pin.sym} 2300 1290 0 0 {name=l130 lab=nd1}
C {lab_pin.sym} 2300 1350 0 0 {name=l131 lab=sum}
T {232.5k: 2 LSB of 0.2 vdd / 63 with the switch's 7.5k / 2} 2340 1360 0 0 0.2 0.2 {}
C {pfet.sym} 200 1620 0 0 {name=NGU1A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1590 0 0 {name=l132 lab=hu1}
C {lab_pin.sym} 180 1620 0 0 {name=l133 lab=f1}
C {lab_pin.sym} 220 1650 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 220 1620 0 0 {name=l135 lab=vdd}
T {1 fin: nand of f and dir} 240 1660 0 0 0.2 0.2 {}
C {pfet.sym} 620 1620 0 0 {name=NGU1B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 1590 0 0 {name=l136 lab=hu1}
C {lab_pin.sym} 600 1620 0 0 {name=l137 lab=dir}
C {lab_pin.sym} 640 1650 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 640 1620 0 0 {name=l139 lab=vdd}
T {1 fin: nand of f and dir} 660 1660 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1620 0 0 {name=NGU1C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 1590 0 0 {name=l140 lab=hu1}
C {lab_pin.sym} 1020 1620 0 0 {name=l141 lab=f1}
C {lab_pin.sym} 1060 1650 0 0 {name=l142 lab=xu1}
C {lab_pin.sym} 1060 1620 0 0 {name=l143 lab=vss}
T {2 fin: series pair of the nand} 1080 1660 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1620 0 0 {name=NGU1D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1590 0 0 {name=l144 lab=xu1}
C {lab_pin.sym} 1440 1620 0 0 {name=l145 lab=dir}
C {lab_pin.sym} 1480 1650 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1480 1620 0 0 {name=l147 lab=vss}
T {2 fin: series pair of the nand} 1500 1660 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1620 0 0 {name=NGU1E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 1590 0 0 {name=l148 lab=gu1}
C {lab_pin.sym} 1860 1620 0 0 {name=l149 lab=hu1}
C {lab_pin.sym} 1900 1650 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1900 1620 0 0 {name=l151 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 1660 0 0 0.2 0.2 {}
C {nfet.sym} 2300 1620 0 0 {name=NGU1F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 1590 0 0 {name=l152 lab=gu1}
C {lab_pin.sym} 2280 1620 0 0 {name=l153 lab=hu1}
C {lab_pin.sym} 2320 1650 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2320 1620 0 0 {name=l155 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 1660 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1620 0 0 {name=NSU1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2740 1590 0 0 {name=l156 lab=nu1}
C {lab_pin.sym} 2700 1620 0 0 {name=l157 lab=gu1}
C {lab_pin.sym} 2740 1650 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2740 1620 0 0 {name=l159 lab=vss}
T {4 fin: two a weight, so every leg carries the same share of switch resistance} 2760 1660 0 0 0.2 0.2 {}
C {res.sym} 3140 1620 0 0 {name=RU1 value=153.75k}
C {lab_pin.sym} 3140 1590 0 0 {name=l160 lab=sum}
C {lab_pin.sym} 3140 1650 0 0 {name=l161 lab=nu1}
T {153.75k: 2 LSB of 0.3 vdd / 63 with the switch's 7.5k / 2} 3180 1660 0 0 0.2 0.2 {}
T {bit 2: 4 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 1920 0 0 0.4 0.4 {}
C {pfet.sym} 200 2040 0 0 {name=NGD2A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2010 0 0 {name=l162 lab=gd2}
C {lab_pin.sym} 180 2040 0 0 {name=l163 lab=f2}
C {lab_pin.sym} 220 2070 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 220 2040 0 0 {name=l165 lab=vdd}
T {1 fin: nand of f and not dir} 240 2080 0 0 0.2 0.2 {}
C {pfet.sym} 620 2040 0 0 {name=NGD2B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 2010 0 0 {name=l166 lab=gd2}
C {lab_pin.sym} 600 2040 0 0 {name=l167 lab=dirb}
C {lab_pin.sym} 640 2070 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 640 2040 0 0 {name=l169 lab=vdd}
T {1 fin: nand of f and not dir} 660 2080 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2040 0 0 {name=NGD2C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2010 0 0 {name=l170 lab=gd2}
C {lab_pin.sym} 1020 2040 0 0 {name=l171 lab=f2}
C {lab_pin.sym} 1060 2070 0 0 {name=l172 lab=xd2}
C {lab_pin.sym} 1060 2040 0 0 {name=l173 lab=vss}
T {2 fin: series pair of the nand} 1080 2080 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2040 0 0 {name=NGD2D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 2010 0 0 {name=l174 lab=xd2}
C {lab_pin.sym} 1440 2040 0 0 {name=l175 lab=dirb}
C {lab_pin.sym} 1480 2070 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1480 2040 0 0 {name=l177 lab=vss}
T {2 fin: series pair of the nand} 1500 2080 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2040 0 0 {name=NSD2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1900 2010 0 0 {name=l178 lab=nd2}
C {lab_pin.sym} 1860 2040 0 0 {name=l179 lab=gd2}
C {lab_pin.sym} 1900 2070 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1900 2040 0 0 {name=l181 lab=vdd}
T {8 fin: two a weight, so every leg carries the same share of switch resistance} 1920 2080 0 0 0.2 0.2 {}
C {res.sym} 2300 2040 0 0 {name=RD2 value=116.25k}
C {lab_pin.sym} 2300 2010 0 0 {name=l182 lab=nd2}
C {lab_pin.sym} 2300 2070 0 0 {name=l183 lab=sum}
T {116.25k: 4 LSB of 0.2 vdd / 63 with the switch's 7.5k / 4} 2340 2080 0 0 0.2 0.2 {}
C {pfet.sym} 200 2340 0 0 {name=NGU2A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2310 0 0 {name=l184 lab=hu2}
C {lab_pin.sym} 180 2340 0 0 {name=l185 lab=f2}
C {lab_pin.sym} 220 2370 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 220 2340 0 0 {name=l187 lab=vdd}
T {1 fin: nand of f and dir} 240 2380 0 0 0.2 0.2 {}
C {pfet.sym} 620 2340 0 0 {name=NGU2B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 2310 0 0 {name=l188 lab=hu2}
C {lab_pin.sym} 600 2340 0 0 {name=l189 lab=dir}
C {lab_pin.sym} 640 2370 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 640 2340 0 0 {name=l191 lab=vdd}
T {1 fin: nand of f and dir} 660 2380 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2340 0 0 {name=NGU2C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2310 0 0 {name=l192 lab=hu2}
C {lab_pin.sym} 1020 2340 0 0 {name=l193 lab=f2}
C {lab_pin.sym} 1060 2370 0 0 {name=l194 lab=xu2}
C {lab_pin.sym} 1060 2340 0 0 {name=l195 lab=vss}
T {2 fin: series pair of the nand} 1080 2380 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2340 0 0 {name=NGU2D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 2310 0 0 {name=l196 lab=xu2}
C {lab_pin.sym} 1440 2340 0 0 {name=l197 lab=dir}
C {lab_pin.sym} 1480 2370 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1480 2340 0 0 {name=l199 lab=vss}
T {2 fin: series pair of the nand} 1500 2380 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2340 0 0 {name=NGU2E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 2310 0 0 {name=l200 lab=gu2}
C {lab_pin.sym} 1860 2340 0 0 {name=l201 lab=hu2}
C {lab_pin.sym} 1900 2370 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1900 2340 0 0 {name=l203 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 2380 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2340 0 0 {name=NGU2F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 2310 0 0 {name=l204 lab=gu2}
C {lab_pin.sym} 2280 2340 0 0 {name=l205 lab=hu2}
C {lab_pin.sym} 2320 2370 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2320 2340 0 0 {name=l207 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 2380 0 0 0.2 0.2 {}
C {nfet.sym} 2720 2340 0 0 {name=NSU2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2740 2310 0 0 {name=l208 lab=nu2}
C {lab_pin.sym} 2700 2340 0 0 {name=l209 lab=gu2}
C {lab_pin.sym} 2740 2370 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 2740 2340 0 0 {name=l211 lab=vss}
T {8 fin: two a weight, so every leg carries the same share of switch resistance} 2760 2380 0 0 0.2 0.2 {}
C {res.sym} 3140 2340 0 0 {name=RU2 value=76.875k}
C {lab_pin.sym} 3140 2310 0 0 {name=l212 lab=sum}
C {lab_pin.sym} 3140 2370 0 0 {name=l213 lab=nu2}
T {76.875k: 4 LSB of 0.3 vdd / 63 with the switch's 7.5k / 4} 3180 2380 0 0 0.2 0.2 {}
T {bit 3: 8 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 2640 0 0 0.4 0.4 {}
C {pfet.sym} 200 2760 0 0 {name=NGD3A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2730 0 0 {name=l214 lab=gd3}
C {lab_pin.sym} 180 2760 0 0 {name=l215 lab=f3}
C {lab_pin.sym} 220 2790 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 220 2760 0 0 {name=l217 lab=vdd}
T {1 fin: nand of f and not dir} 240 2800 0 0 0.2 0.2 {}
C {pfet.sym} 620 2760 0 0 {name=NGD3B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 2730 0 0 {name=l218 lab=gd3}
C {lab_pin.sym} 600 2760 0 0 {name=l219 lab=dirb}
C {lab_pin.sym} 640 2790 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 640 2760 0 0 {name=l221 lab=vdd}
T {1 fin: nand of f and not dir} 660 2800 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2760 0 0 {name=NGD3C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2730 0 0 {name=l222 lab=gd3}
C {lab_pin.sym} 1020 2760 0 0 {name=l223 lab=f3}
C {lab_pin.sym} 1060 2790 0 0 {name=l224 lab=xd3}
C {lab_pin.sym} 1060 2760 0 0 {name=l225 lab=vss}
T {2 fin: series pair of the nand} 1080 2800 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2760 0 0 {name=NGD3D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 2730 0 0 {name=l226 lab=xd3}
C {lab_pin.sym} 1440 2760 0 0 {name=l227 lab=dirb}
C {lab_pin.sym} 1480 2790 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 1480 2760 0 0 {name=l229 lab=vss}
T {2 fin: series pair of the nand} 1500 2800 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2760 0 0 {name=NSD3 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1900 2730 0 0 {name=l230 lab=nd3}
C {lab_pin.sym} 1860 2760 0 0 {name=l231 lab=gd3}
C {lab_pin.sym} 1900 2790 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1900 2760 0 0 {name=l233 lab=vdd}
T {16 fin: two a weight, so every leg carries the same share of switch resistance} 1920 2800 0 0 0.2 0.2 {}
C {res.sym} 2300 2760 0 0 {name=RD3 value=58.125k}
C {lab_pin.sym} 2300 2730 0 0 {name=l234 lab=nd3}
C {lab_pin.sym} 2300 2790 0 0 {name=l235 lab=sum}
T {58.125k: 8 LSB of 0.2 vdd / 63 with the switch's 7.5k / 8} 2340 2800 0 0 0.2 0.2 {}
C {pfet.sym} 200 3060 0 0 {name=NGU3A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 3030 0 0 {name=l236 lab=hu3}
C {lab_pin.sym} 180 3060 0 0 {name=l237 lab=f3}
C {lab_pin.sym} 220 3090 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 220 3060 0 0 {name=l239 lab=vdd}
T {1 fin: nand of f and dir} 240 3100 0 0 0.2 0.2 {}
C {pfet.sym} 620 3060 0 0 {name=NGU3B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 3030 0 0 {name=l240 lab=hu3}
C {lab_pin.sym} 600 3060 0 0 {name=l241 lab=dir}
C {lab_pin.sym} 640 3090 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 640 3060 0 0 {name=l243 lab=vdd}
T {1 fin: nand of f and dir} 660 3100 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3060 0 0 {name=NGU3C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 3030 0 0 {name=l244 lab=hu3}
C {lab_pin.sym} 1020 3060 0 0 {name=l245 lab=f3}
C {lab_pin.sym} 1060 3090 0 0 {name=l246 lab=xu3}
C {lab_pin.sym} 1060 3060 0 0 {name=l247 lab=vss}
T {2 fin: series pair of the nand} 1080 3100 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3060 0 0 {name=NGU3D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 3030 0 0 {name=l248 lab=xu3}
C {lab_pin.sym} 1440 3060 0 0 {name=l249 lab=dir}
C {lab_pin.sym} 1480 3090 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1480 3060 0 0 {name=l251 lab=vss}
T {2 fin: series pair of the nand} 1500 3100 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3060 0 0 {name=NGU3E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 3030 0 0 {name=l252 lab=gu3}
C {lab_pin.sym} 1860 3060 0 0 {name=l253 lab=hu3}
C {lab_pin.sym} 1900 3090 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1900 3060 0 0 {name=l255 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 3100 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3060 0 0 {name=NGU3F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 3030 0 0 {name=l256 lab=gu3}
C {lab_pin.sym} 2280 3060 0 0 {name=l257 lab=hu3}
C {lab_pin.sym} 2320 3090 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 2320 3060 0 0 {name=l259 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 3100 0 0 0.2 0.2 {}
C {nfet.sym} 2720 3060 0 0 {name=NSU3 model=nmos_lvt nfin=16}
C {lab_pin.sym} 2740 3030 0 0 {name=l260 lab=nu3}
C {lab_pin.sym} 2700 3060 0 0 {name=l261 lab=gu3}
C {lab_pin.sym} 2740 3090 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2740 3060 0 0 {name=l263 lab=vss}
T {16 fin: two a weight, so every leg carries the same share of switch resistance} 2760 3100 0 0 0.2 0.2 {}
C {res.sym} 3140 3060 0 0 {name=RU3 value=38.4375k}
C {lab_pin.sym} 3140 3030 0 0 {name=l264 lab=sum}
C {lab_pin.sym} 3140 3090 0 0 {name=l265 lab=nu3}
T {38.4375k: 8 LSB of 0.3 vdd / 63 with the switch's 7.5k / 8} 3180 3100 0 0 0.2 0.2 {}
T {bit 4: 16 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 3360 0 0 0.4 0.4 {}
C {pfet.sym} 200 3480 0 0 {name=NGD4A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 3450 0 0 {name=l266 lab=gd4}
C {lab_pin.sym} 180 3480 0 0 {name=l267 lab=f4}
C {lab_pin.sym} 220 3510 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 220 3480 0 0 {name=l269 lab=vdd}
T {1 fin: nand of f and not dir} 240 3520 0 0 0.2 0.2 {}
C {pfet.sym} 620 3480 0 0 {name=NGD4B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 3450 0 0 {name=l270 lab=gd4}
C {lab_pin.sym} 600 3480 0 0 {name=l271 lab=dirb}
C {lab_pin.sym} 640 3510 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 640 3480 0 0 {name=l273 lab=vdd}
T {1 fin: nand of f and not dir} 660 3520 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3480 0 0 {name=NGD4C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 3450 0 0 {name=l274 lab=gd4}
C {lab_pin.sym} 1020 3480 0 0 {name=l275 lab=f4}
C {lab_pin.sym} 1060 3510 0 0 {name=l276 lab=xd4}
C {lab_pin.sym} 1060 3480 0 0 {name=l277 lab=vss}
T {2 fin: series pair of the nand} 1080 3520 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3480 0 0 {name=NGD4D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 3450 0 0 {name=l278 lab=xd4}
C {lab_pin.sym} 1440 3480 0 0 {name=l279 lab=dirb}
C {lab_pin.sym} 1480 3510 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 1480 3480 0 0 {name=l281 lab=vss}
T {2 fin: series pair of the nand} 1500 3520 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3480 0 0 {name=NSD4 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1900 3450 0 0 {name=l282 lab=nd4}
C {lab_pin.sym} 1860 3480 0 0 {name=l283 lab=gd4}
C {lab_pin.sym} 1900 3510 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 1900 3480 0 0 {name=l285 lab=vdd}
T {32 fin: two a weight, so every leg carries the same share of switch resistance} 1920 3520 0 0 0.2 0.2 {}
C {res.sym} 2300 3480 0 0 {name=RD4 value=29.0625k}
C {lab_pin.sym} 2300 3450 0 0 {name=l286 lab=nd4}
C {lab_pin.sym} 2300 3510 0 0 {name=l287 lab=sum}
T {29.0625k: 16 LSB of 0.2 vdd / 63 with the switch's 7.5k / 16} 2340 3520 0 0 0.2 0.2 {}
C {pfet.sym} 200 3780 0 0 {name=NGU4A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 3750 0 0 {name=l288 lab=hu4}
C {lab_pin.sym} 180 3780 0 0 {name=l289 lab=f4}
C {lab_pin.sym} 220 3810 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 220 3780 0 0 {name=l291 lab=vdd}
T {1 fin: nand of f and dir} 240 3820 0 0 0.2 0.2 {}
C {pfet.sym} 620 3780 0 0 {name=NGU4B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 3750 0 0 {name=l292 lab=hu4}
C {lab_pin.sym} 600 3780 0 0 {name=l293 lab=dir}
C {lab_pin.sym} 640 3810 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 640 3780 0 0 {name=l295 lab=vdd}
T {1 fin: nand of f and dir} 660 3820 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3780 0 0 {name=NGU4C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 3750 0 0 {name=l296 lab=hu4}
C {lab_pin.sym} 1020 3780 0 0 {name=l297 lab=f4}
C {lab_pin.sym} 1060 3810 0 0 {name=l298 lab=xu4}
C {lab_pin.sym} 1060 3780 0 0 {name=l299 lab=vss}
T {2 fin: series pair of the nand} 1080 3820 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3780 0 0 {name=NGU4D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 3750 0 0 {name=l300 lab=xu4}
C {lab_pin.sym} 1440 3780 0 0 {name=l301 lab=dir}
C {lab_pin.sym} 1480 3810 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1480 3780 0 0 {name=l303 lab=vss}
T {2 fin: series pair of the nand} 1500 3820 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3780 0 0 {name=NGU4E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 3750 0 0 {name=l304 lab=gu4}
C {lab_pin.sym} 1860 3780 0 0 {name=l305 lab=hu4}
C {lab_pin.sym} 1900 3810 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 1900 3780 0 0 {name=l307 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 3820 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3780 0 0 {name=NGU4F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 3750 0 0 {name=l308 lab=gu4}
C {lab_pin.sym} 2280 3780 0 0 {name=l309 lab=hu4}
C {lab_pin.sym} 2320 3810 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 2320 3780 0 0 {name=l311 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 3820 0 0 0.2 0.2 {}
C {nfet.sym} 2720 3780 0 0 {name=NSU4 model=nmos_lvt nfin=32}
C {lab_pin.sym} 2740 3750 0 0 {name=l312 lab=nu4}
C {lab_pin.sym} 2700 3780 0 0 {name=l313 lab=gu4}
C {lab_pin.sym} 2740 3810 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 2740 3780 0 0 {name=l315 lab=vss}
T {32 fin: two a weight, so every leg carries the same share of switch resistance} 2760 3820 0 0 0.2 0.2 {}
C {res.sym} 3140 3780 0 0 {name=RU4 value=19.2188k}
C {lab_pin.sym} 3140 3750 0 0 {name=l316 lab=sum}
C {lab_pin.sym} 3140 3810 0 0 {name=l317 lab=nu4}
T {19.2188k: 16 LSB of 0.3 vdd / 63 with the switch's 7.5k / 16} 3180 3820 0 0 0.2 0.2 {}
T {bit 5: 32 LSB, a leg from vdd (dir 0) or to vss (dir 1) into sum} 0 4080 0 0 0.4 0.4 {}
C {pfet.sym} 200 4200 0 0 {name=NGD5A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 4170 0 0 {name=l318 lab=gd5}
C {lab_pin.sym} 180 4200 0 0 {name=l319 lab=f5}
C {lab_pin.sym} 220 4230 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 220 4200 0 0 {name=l321 lab=vdd}
T {1 fin: nand of f and not dir} 240 4240 0 0 0.2 0.2 {}
C {pfet.sym} 620 4200 0 0 {name=NGD5B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 4170 0 0 {name=l322 lab=gd5}
C {lab_pin.sym} 600 4200 0 0 {name=l323 lab=dirb}
C {lab_pin.sym} 640 4230 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 640 4200 0 0 {name=l325 lab=vdd}
T {1 fin: nand of f and not dir} 660 4240 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4200 0 0 {name=NGD5C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 4170 0 0 {name=l326 lab=gd5}
C {lab_pin.sym} 1020 4200 0 0 {name=l327 lab=f5}
C {lab_pin.sym} 1060 4230 0 0 {name=l328 lab=xd5}
C {lab_pin.sym} 1060 4200 0 0 {name=l329 lab=vss}
T {2 fin: series pair of the nand} 1080 4240 0 0 0.2 0.2 {}
C {nfet.sym} 1460 4200 0 0 {name=NGD5D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 4170 0 0 {name=l330 lab=xd5}
C {lab_pin.sym} 1440 4200 0 0 {name=l331 lab=dirb}
C {lab_pin.sym} 1480 4230 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 1480 4200 0 0 {name=l333 lab=vss}
T {2 fin: series pair of the nand} 1500 4240 0 0 0.2 0.2 {}
C {pfet.sym} 1880 4200 0 0 {name=NSD5 model=pmos_lvt nfin=64}
C {lab_pin.sym} 1900 4170 0 0 {name=l334 lab=nd5}
C {lab_pin.sym} 1860 4200 0 0 {name=l335 lab=gd5}
C {lab_pin.sym} 1900 4230 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} 1900 4200 0 0 {name=l337 lab=vdd}
T {64 fin: two a weight, so every leg carries the same share of switch resistance} 1920 4240 0 0 0.2 0.2 {}
C {res.sym} 2300 4200 0 0 {name=RD5 value=14.5312k}
C {lab_pin.sym} 2300 4170 0 0 {name=l338 lab=nd5}
C {lab_pin.sym} 2300 4230 0 0 {name=l339 lab=sum}
T {14.5312k: 32 LSB of 0.2 vdd / 63 with the switch's 7.5k / 32} 2340 4240 0 0 0.2 0.2 {}
C {pfet.sym} 200 4500 0 0 {name=NGU5A model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 4470 0 0 {name=l340 lab=hu5}
C {lab_pin.sym} 180 4500 0 0 {name=l341 lab=f5}
C {lab_pin.sym} 220 4530 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 220 4500 0 0 {name=l343 lab=vdd}
T {1 fin: nand of f and dir} 240 4540 0 0 0.2 0.2 {}
C {pfet.sym} 620 4500 0 0 {name=NGU5B model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 4470 0 0 {name=l344 lab=hu5}
C {lab_pin.sym} 600 4500 0 0 {name=l345 lab=dir}
C {lab_pin.sym} 640 4530 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 640 4500 0 0 {name=l347 lab=vdd}
T {1 fin: nand of f and dir} 660 4540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4500 0 0 {name=NGU5C model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 4470 0 0 {name=l348 lab=hu5}
C {lab_pin.sym} 1020 4500 0 0 {name=l349 lab=f5}
C {lab_pin.sym} 1060 4530 0 0 {name=l350 lab=xu5}
C {lab_pin.sym} 1060 4500 0 0 {name=l351 lab=vss}
T {2 fin: series pair of the nand} 1080 4540 0 0 0.2 0.2 {}
C {nfet.sym} 1460 4500 0 0 {name=NGU5D model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 4470 0 0 {name=l352 lab=xu5}
C {lab_pin.sym} 1440 4500 0 0 {name=l353 lab=dir}
C {lab_pin.sym} 1480 4530 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 1480 4500 0 0 {name=l355 lab=vss}
T {2 fin: series pair of the nand} 1500 4540 0 0 0.2 0.2 {}
C {pfet.sym} 1880 4500 0 0 {name=NGU5E model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 4470 0 0 {name=l356 lab=gu5}
C {lab_pin.sym} 1860 4500 0 0 {name=l357 lab=hu5}
C {lab_pin.sym} 1900 4530 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 1900 4500 0 0 {name=l359 lab=vdd}
T {1 fin: inverter, and of f and dir} 1920 4540 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4500 0 0 {name=NGU5F model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 4470 0 0 {name=l360 lab=gu5}
C {lab_pin.sym} 2280 4500 0 0 {name=l361 lab=hu5}
C {lab_pin.sym} 2320 4530 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 2320 4500 0 0 {name=l363 lab=vss}
T {1 fin: inverter, and of f and dir} 2340 4540 0 0 0.2 0.2 {}
C {nfet.sym} 2720 4500 0 0 {name=NSU5 model=nmos_lvt nfin=64}
C {lab_pin.sym} 2740 4470 0 0 {name=l364 lab=nu5}
C {lab_pin.sym} 2700 4500 0 0 {name=l365 lab=gu5}
C {lab_pin.sym} 2740 4530 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 2740 4500 0 0 {name=l367 lab=vss}
T {64 fin: two a weight, so every leg carries the same share of switch resistance} 2760 4540 0 0 0.2 0.2 {}
C {res.sym} 3140 4500 0 0 {name=RU5 value=9.60938k}
C {lab_pin.sym} 3140 4470 0 0 {name=l368 lab=sum}
C {lab_pin.sym} 3140 4530 0 0 {name=l369 lab=nu5}
T {9.60938k: 32 LSB of 0.3 vdd / 63 with the switch's 7.5k / 32} 3180 4540 0 0 0.2 0.2 {}
T {feedback resistor: vpre = vmid - rf * (leg currents)} 0 4800 0 0 0.4 0.4 {}
C {res.sym} 200 4920 0 0 {name=RF value=3k}
C {lab_pin.sym} 200 4890 0 0 {name=l370 lab=sum}
C {lab_pin.sym} 200 4950 0 0 {name=l371 lab=vpre}
T {3k: legs see vdd/2, so both steps are ratios of resistors and follow vdd} 240 4960 0 0 0.2 0.2 {}
T {OTA: summing node held at vmid} 0 5220 0 0 0.4 0.4 {}
C {nfet.sym} 200 5340 0 0 {name=NB0 model=nmos_lvt nfin=20}
C {lab_pin.sym} 220 5310 0 0 {name=l372 lab=ib}
C {lab_pin.sym} 180 5340 0 0 {name=l373 lab=ib}
C {lab_pin.sym} 220 5370 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 220 5340 0 0 {name=l375 lab=vss}
T {20 fin: 10 uA on ib, 0.5 uA a fin} 240 5380 0 0 0.2 0.2 {}
C {nfet.sym} 620 5340 0 0 {name=NT model=nmos_lvt nfin=400}
C {lab_pin.sym} 640 5310 0 0 {name=l376 lab=tail}
C {lab_pin.sym} 600 5340 0 0 {name=l377 lab=ib}
C {lab_pin.sym} 640 5370 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 640 5340 0 0 {name=l379 lab=vss}
T {400 fin: 200 uA tail, gm sets the output resistance} 660 5380 0 0 0.2 0.2 {}
C {nfet.sym} 1040 5340 0 0 {name=NA1 model=nmos_lvt nfin=280}
C {lab_pin.sym} 1060 5310 0 0 {name=l380 lab=load}
C {lab_pin.sym} 1020 5340 0 0 {name=l381 lab=sum}
C {lab_pin.sym} 1060 5370 0 0 {name=l382 lab=tail}
C {lab_pin.sym} 1060 5340 0 0 {name=l383 lab=vss}
T {280 fin: weak inversion for gm/I, leaves tail headroom at ss} 1080 5380 0 0 0.2 0.2 {}
C {nfet.sym} 1460 5340 0 0 {name=NA2 model=nmos_lvt nfin=280}
C {lab_pin.sym} 1480 5310 0 0 {name=l384 lab=drive}
C {lab_pin.sym} 1440 5340 0 0 {name=l385 lab=vmid}
C {lab_pin.sym} 1480 5370 0 0 {name=l386 lab=tail}
C {lab_pin.sym} 1480 5340 0 0 {name=l387 lab=vss}
T {280 fin: matched half} 1500 5380 0 0 0.2 0.2 {}
C {pfet.sym} 1880 5340 0 0 {name=NL1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1900 5310 0 0 {name=l388 lab=load}
C {lab_pin.sym} 1860 5340 0 0 {name=l389 lab=load}
C {lab_pin.sym} 1900 5370 0 0 {name=l390 lab=vdd}
C {lab_pin.sym} 1900 5340 0 0 {name=l391 lab=vdd}
T {20 fin: mirror load} 1920 5380 0 0 0.2 0.2 {}
C {pfet.sym} 2300 5340 0 0 {name=NL2 model=pmos_lvt nfin=20}
C {lab_pin.sym} 2320 5310 0 0 {name=l392 lab=drive}
C {lab_pin.sym} 2280 5340 0 0 {name=l393 lab=load}
C {lab_pin.sym} 2320 5370 0 0 {name=l394 lab=vdd}
C {lab_pin.sym} 2320 5340 0 0 {name=l395 lab=vdd}
T {20 fin: mirror output} 2340 5380 0 0 0.2 0.2 {}
C {pfet.sym} 200 5640 0 0 {name=NRP model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 5610 0 0 {name=l396 lab=drive}
C {lab_pin.sym} 180 5640 0 0 {name=l397 lab=drive}
C {lab_pin.sym} 220 5670 0 0 {name=l398 lab=vdd}
C {lab_pin.sym} 220 5640 0 0 {name=l399 lab=vdd}
T {1 fin: replica inverter, sets drive at the output stage trip point} 240 5680 0 0 0.2 0.2 {}
C {nfet.sym} 620 5640 0 0 {name=NRN model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 5610 0 0 {name=l400 lab=drive}
C {lab_pin.sym} 600 5640 0 0 {name=l401 lab=drive}
C {lab_pin.sym} 640 5670 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 640 5640 0 0 {name=l403 lab=vss}
T {1 fin: replica inverter, low-impedance OTA load} 660 5680 0 0 0.2 0.2 {}
T {output stage: inverter, class AB} 0 5940 0 0 0.4 0.4 {}
C {pfet.sym} 200 6060 0 0 {name=NOP model=pmos_lvt nfin=240}
C {lab_pin.sym} 220 6030 0 0 {name=l404 lab=vpre}
C {lab_pin.sym} 180 6060 0 0 {name=l405 lab=drive}
C {lab_pin.sym} 220 6090 0 0 {name=l406 lab=vdd}
C {lab_pin.sym} 220 6060 0 0 {name=l407 lab=vdd}
T {240 fin: 240x the replica, about 4 mA into C1 at ss} 240 6100 0 0 0.2 0.2 {}
C {nfet.sym} 620 6060 0 0 {name=NON model=nmos_lvt nfin=240}
C {lab_pin.sym} 640 6030 0 0 {name=l408 lab=vpre}
C {lab_pin.sym} 600 6060 0 0 {name=l409 lab=drive}
C {lab_pin.sym} 640 6090 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 640 6060 0 0 {name=l411 lab=vss}
T {240 fin: 240x the replica, sinks the same} 660 6100 0 0 0.2 0.2 {}
C {res.sym} 1040 6060 0 0 {name=RS value=5}
C {lab_pin.sym} 1040 6030 0 0 {name=l412 lab=vpre}
C {lab_pin.sym} 1040 6090 0 0 {name=l413 lab=snub}
T {5 ohm: damps the loop when the preset switch is open} 1080 6100 0 0 0.2 0.2 {}
C {cap.sym} 1460 6060 0 0 {name=CS value=20p}
C {lab_pin.sym} 1460 6030 0 0 {name=l414 lab=snub}
C {lab_pin.sym} 1460 6090 0 0 {name=l415 lab=vss}
T {20 pF: output load of its own while the switch is open} 1500 6100 0 0 0.2 0.2 {}
