v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch    current-steering charge pump with replica OTA} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 40 0 0 {name=p7 lab=rc0}
C {ipin.sym} -400 80 0 0 {name=p8 lab=rc1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=rc2}
C {ipin.sym} -400 160 0 0 {name=p10 lab=park}
C {ipin.sym} -400 200 0 0 {name=p11 lab=ib}
C {opin.sym} -400 240 0 0 {name=p12 lab=vctrl}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l299 lab=comp}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l300 lab=en0}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l301 lab=en0_b}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l302 lab=en0_s}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l303 lab=en1}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l304 lab=en1_b}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l305 lab=en1_s}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l306 lab=en2}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l307 lab=en2_b}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l308 lab=en2_s}
C {wire.sym} -700 200 0 0 {name=CW11}
C {lab_pin.sym} -700 200 0 0 {name=l309 lab=fold1}
C {wire.sym} -700 240 0 0 {name=CW12}
C {lab_pin.sym} -700 240 0 0 {name=l310 lab=fold2}
C {wire.sym} -700 280 0 0 {name=CW13}
C {lab_pin.sym} -700 280 0 0 {name=l311 lab=mirror}
C {wire.sym} -700 320 0 0 {name=CW14}
C {lab_pin.sym} -700 320 0 0 {name=l312 lab=nleg0}
C {wire.sym} -700 360 0 0 {name=CW15}
C {lab_pin.sym} -700 360 0 0 {name=l313 lab=nleg1}
C {wire.sym} -700 400 0 0 {name=CW16}
C {lab_pin.sym} -700 400 0 0 {name=l314 lab=nleg2}
C {wire.sym} -700 440 0 0 {name=CW17}
C {lab_pin.sym} -700 440 0 0 {name=l315 lab=nleg3}
C {wire.sym} -700 480 0 0 {name=CW18}
C {lab_pin.sym} -700 480 0 0 {name=l316 lab=ntail}
C {wire.sym} -700 520 0 0 {name=CW19}
C {lab_pin.sym} -700 520 0 0 {name=l317 lab=nx}
C {wire.sym} -700 560 0 0 {name=CW20}
C {lab_pin.sym} -700 560 0 0 {name=l318 lab=parkb}
C {wire.sym} -700 600 0 0 {name=CW21}
C {lab_pin.sym} -700 600 0 0 {name=l319 lab=pbias}
C {wire.sym} -700 640 0 0 {name=CW22}
C {lab_pin.sym} -700 640 0 0 {name=l320 lab=pleg0}
C {wire.sym} -700 680 0 0 {name=CW23}
C {lab_pin.sym} -700 680 0 0 {name=l321 lab=pleg1}
C {wire.sym} -700 720 0 0 {name=CW24}
C {lab_pin.sym} -700 720 0 0 {name=l322 lab=pleg2}
C {wire.sym} -700 760 0 0 {name=CW25}
C {lab_pin.sym} -700 760 0 0 {name=l323 lab=pleg3}
C {wire.sym} -700 800 0 0 {name=CW26}
C {lab_pin.sym} -700 800 0 0 {name=l324 lab=ptail}
C {wire.sym} -700 840 0 0 {name=CW27}
C {lab_pin.sym} -700 840 0 0 {name=l325 lab=px}
C {wire.sym} -700 880 0 0 {name=CW28}
C {lab_pin.sym} -700 880 0 0 {name=l326 lab=rnleg0}
C {wire.sym} -700 920 0 0 {name=CW29}
C {lab_pin.sym} -700 920 0 0 {name=l327 lab=rnleg1}
C {wire.sym} -700 960 0 0 {name=CW30}
C {lab_pin.sym} -700 960 0 0 {name=l328 lab=rnleg2}
C {wire.sym} -700 1000 0 0 {name=CW31}
C {lab_pin.sym} -700 1000 0 0 {name=l329 lab=rnleg3}
C {wire.sym} -700 1040 0 0 {name=CW32}
C {lab_pin.sym} -700 1040 0 0 {name=l330 lab=rnx}
C {wire.sym} -700 1080 0 0 {name=CW33}
C {lab_pin.sym} -700 1080 0 0 {name=l331 lab=rpleg0}
C {wire.sym} -700 1120 0 0 {name=CW34}
C {lab_pin.sym} -700 1120 0 0 {name=l332 lab=rpleg1}
C {wire.sym} -700 1160 0 0 {name=CW35}
C {lab_pin.sym} -700 1160 0 0 {name=l333 lab=rpleg2}
C {wire.sym} -700 1200 0 0 {name=CW36}
C {lab_pin.sym} -700 1200 0 0 {name=l334 lab=rpleg3}
C {wire.sym} -700 1240 0 0 {name=CW37}
C {lab_pin.sym} -700 1240 0 0 {name=l335 lab=rpx}
C {wire.sym} -700 1280 0 0 {name=CW38}
C {lab_pin.sym} -700 1280 0 0 {name=l336 lab=vbp}
C {wire.sym} -700 1320 0 0 {name=CW39}
C {lab_pin.sym} -700 1320 0 0 {name=l337 lab=vctrl}
C {wire.sym} -700 1360 0 0 {name=CW40}
C {lab_pin.sym} -700 1360 0 0 {name=l338 lab=vrep}
T {bias: 10 uA on ib at 0.4 uA a fin} 0 180 0 0 0.4 0.4 {}
C {nfet.sym} 200 300 0 0 {name=NB0 model=nmos_lvt nfin=26}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
T {26 fin: 0.4 uA a fin at the legs, one fin more for their higher Vds} 240 340 0 0 0.2 0.2 {}
T {down legs: 25.6 uA plus 4.8, 9.6, 19.2 uA by rc} 0 480 0 0 0.4 0.4 {}
C {nfet.sym} 200 600 0 0 {name=NDS0 model=nmos_lvt nfin=64}
C {lab_pin.sym} 220 570 0 0 {name=l5 lab=nleg0}
C {lab_pin.sym} 180 600 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l8 lab=vss}
T {64 fin: 25.6 uA at 0.4 uA a fin} 240 640 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=NDE0 model=nmos_lvt nfin=16}
C {lab_pin.sym} 640 570 0 0 {name=l9 lab=nx}
C {lab_pin.sym} 600 600 0 0 {name=l10 lab=parkb}
C {lab_pin.sym} 640 630 0 0 {name=l11 lab=nleg0}
C {lab_pin.sym} 640 600 0 0 {name=l12 lab=vss}
T {16 fin: enable switch, a quarter of the leg} 660 640 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=NDS1 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1060 570 0 0 {name=l13 lab=nleg1}
C {lab_pin.sym} 1020 600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1060 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l16 lab=vss}
T {12 fin: 4.8 uA at 0.4 uA a fin} 1080 640 0 0 0.2 0.2 {}
C {nfet.sym} 1460 600 0 0 {name=NDE1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1480 570 0 0 {name=l17 lab=nx}
C {lab_pin.sym} 1440 600 0 0 {name=l18 lab=en0}
C {lab_pin.sym} 1480 630 0 0 {name=l19 lab=nleg1}
C {lab_pin.sym} 1480 600 0 0 {name=l20 lab=vss}
T {3 fin: enable switch, a quarter of the leg} 1500 640 0 0 0.2 0.2 {}
C {nfet.sym} 1880 600 0 0 {name=NDS2 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1900 570 0 0 {name=l21 lab=nleg2}
C {lab_pin.sym} 1860 600 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1900 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1900 600 0 0 {name=l24 lab=vss}
T {24 fin: 9.6 uA at 0.4 uA a fin} 1920 640 0 0 0.2 0.2 {}
C {nfet.sym} 2300 600 0 0 {name=NDE2 model=nmos_lvt nfin=6}
C {lab_pin.sym} 2320 570 0 0 {name=l25 lab=nx}
C {lab_pin.sym} 2280 600 0 0 {name=l26 lab=en1}
C {lab_pin.sym} 2320 630 0 0 {name=l27 lab=nleg2}
C {lab_pin.sym} 2320 600 0 0 {name=l28 lab=vss}
T {6 fin: enable switch, a quarter of the leg} 2340 640 0 0 0.2 0.2 {}
C {nfet.sym} 200 900 0 0 {name=NDS3 model=nmos_lvt nfin=48}
C {lab_pin.sym} 220 870 0 0 {name=l29 lab=nleg3}
C {lab_pin.sym} 180 900 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 220 930 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l32 lab=vss}
T {48 fin: 19.2 uA at 0.4 uA a fin} 240 940 0 0 0.2 0.2 {}
C {nfet.sym} 620 900 0 0 {name=NDE3 model=nmos_lvt nfin=12}
C {lab_pin.sym} 640 870 0 0 {name=l33 lab=nx}
C {lab_pin.sym} 600 900 0 0 {name=l34 lab=en2}
C {lab_pin.sym} 640 930 0 0 {name=l35 lab=nleg3}
C {lab_pin.sym} 640 900 0 0 {name=l36 lab=vss}
T {12 fin: enable switch, a quarter of the leg} 660 940 0 0 0.2 0.2 {}
T {up legs: PMOS copies set by the OTA} 0 1080 0 0 0.4 0.4 {}
C {pfet.sym} 200 1200 0 0 {name=NUS0 model=pmos_lvt nfin=64}
C {lab_pin.sym} 220 1170 0 0 {name=l37 lab=pleg0}
C {lab_pin.sym} 180 1200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 220 1230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l40 lab=vdd}
T {64 fin: 25.6 uA, same density as the down leg} 240 1240 0 0 0.2 0.2 {}
C {pfet.sym} 620 1200 0 0 {name=NUE0 model=pmos_lvt nfin=16}
C {lab_pin.sym} 640 1170 0 0 {name=l41 lab=px}
C {lab_pin.sym} 600 1200 0 0 {name=l42 lab=park}
C {lab_pin.sym} 640 1230 0 0 {name=l43 lab=pleg0}
C {lab_pin.sym} 640 1200 0 0 {name=l44 lab=vdd}
T {16 fin: enable switch, a quarter of the leg} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1200 0 0 {name=NUS1 model=pmos_lvt nfin=12}
C {lab_pin.sym} 1060 1170 0 0 {name=l45 lab=pleg1}
C {lab_pin.sym} 1020 1200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1060 1230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l48 lab=vdd}
T {12 fin: 4.8 uA, same density as the down leg} 1080 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1460 1200 0 0 {name=NUE1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1480 1170 0 0 {name=l49 lab=px}
C {lab_pin.sym} 1440 1200 0 0 {name=l50 lab=en0_b}
C {lab_pin.sym} 1480 1230 0 0 {name=l51 lab=pleg1}
C {lab_pin.sym} 1480 1200 0 0 {name=l52 lab=vdd}
T {3 fin: enable switch, a quarter of the leg} 1500 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1200 0 0 {name=NUS2 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1900 1170 0 0 {name=l53 lab=pleg2}
C {lab_pin.sym} 1860 1200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1900 1230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=l56 lab=vdd}
T {24 fin: 9.6 uA, same density as the down leg} 1920 1240 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1200 0 0 {name=NUE2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2320 1170 0 0 {name=l57 lab=px}
C {lab_pin.sym} 2280 1200 0 0 {name=l58 lab=en1_b}
C {lab_pin.sym} 2320 1230 0 0 {name=l59 lab=pleg2}
C {lab_pin.sym} 2320 1200 0 0 {name=l60 lab=vdd}
T {6 fin: enable switch, a quarter of the leg} 2340 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1500 0 0 {name=NUS3 model=pmos_lvt nfin=48}
C {lab_pin.sym} 220 1470 0 0 {name=l61 lab=pleg3}
C {lab_pin.sym} 180 1500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 220 1530 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l64 lab=vdd}
T {48 fin: 19.2 uA, same density as the down leg} 240 1540 0 0 0.2 0.2 {}
C {pfet.sym} 620 1500 0 0 {name=NUE3 model=pmos_lvt nfin=12}
C {lab_pin.sym} 640 1470 0 0 {name=l65 lab=px}
C {lab_pin.sym} 600 1500 0 0 {name=l66 lab=en2_b}
C {lab_pin.sym} 640 1530 0 0 {name=l67 lab=pleg3}
C {lab_pin.sym} 640 1500 0 0 {name=l68 lab=vdd}
T {12 fin: enable switch, a quarter of the leg} 660 1540 0 0 0.2 0.2 {}
T {steering switches: output or dump into the replica node} 0 1680 0 0 0.4 0.4 {}
C {pfet.sym} 200 1800 0 0 {name=NSU model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 1770 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 180 1800 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 220 1830 0 0 {name=l71 lab=px}
C {lab_pin.sym} 220 1800 0 0 {name=l72 lab=vdd}
T {16 fin: up switch, 3.7 uA a fin at code 7} 240 1840 0 0 0.2 0.2 {}
C {pfet.sym} 620 1800 0 0 {name=NSUD model=pmos_lvt nfin=16}
C {lab_pin.sym} 640 1770 0 0 {name=l73 lab=vrep}
C {lab_pin.sym} 600 1800 0 0 {name=l74 lab=up}
C {lab_pin.sym} 640 1830 0 0 {name=l75 lab=px}
C {lab_pin.sym} 640 1800 0 0 {name=l76 lab=vdd}
T {16 fin: dump twin of the up switch} 660 1840 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1800 0 0 {name=NSD model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 1770 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 1020 1800 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1060 1830 0 0 {name=l79 lab=nx}
C {lab_pin.sym} 1060 1800 0 0 {name=l80 lab=vss}
T {16 fin: down switch, 3.7 uA a fin at code 7} 1080 1840 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1800 0 0 {name=NSDD model=nmos_lvt nfin=16}
C {lab_pin.sym} 1480 1770 0 0 {name=l81 lab=vrep}
C {lab_pin.sym} 1440 1800 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 1480 1830 0 0 {name=l83 lab=nx}
C {lab_pin.sym} 1480 1800 0 0 {name=l84 lab=vss}
T {16 fin: dump twin of the down switch} 1500 1840 0 0 0.2 0.2 {}
T {replica: a quarter of the pump, legs and stack included} 0 1980 0 0 0.4 0.4 {}
C {pfet.sym} 200 2100 0 0 {name=NRP0 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 2070 0 0 {name=l85 lab=rpleg0}
C {lab_pin.sym} 180 2100 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 220 2130 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 2100 0 0 {name=l88 lab=vdd}
T {16 fin: quarter of the up leg} 240 2140 0 0 0.2 0.2 {}
C {pfet.sym} 620 2100 0 0 {name=NRPE0 model=pmos_lvt nfin=4}
C {lab_pin.sym} 640 2070 0 0 {name=l89 lab=rpx}
C {lab_pin.sym} 600 2100 0 0 {name=l90 lab=park}
C {lab_pin.sym} 640 2130 0 0 {name=l91 lab=rpleg0}
C {lab_pin.sym} 640 2100 0 0 {name=l92 lab=vdd}
T {4 fin: quarter of the enable switch} 660 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2100 0 0 {name=NRN0 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 2070 0 0 {name=l93 lab=rnleg0}
C {lab_pin.sym} 1020 2100 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1060 2130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1060 2100 0 0 {name=l96 lab=vss}
T {16 fin: quarter of the down leg} 1080 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2100 0 0 {name=NRNE0 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1480 2070 0 0 {name=l97 lab=rnx}
C {lab_pin.sym} 1440 2100 0 0 {name=l98 lab=parkb}
C {lab_pin.sym} 1480 2130 0 0 {name=l99 lab=rnleg0}
C {lab_pin.sym} 1480 2100 0 0 {name=l100 lab=vss}
T {4 fin: quarter of the enable switch} 1500 2140 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2100 0 0 {name=NRP1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1900 2070 0 0 {name=l101 lab=rpleg1}
C {lab_pin.sym} 1860 2100 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 1900 2130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1900 2100 0 0 {name=l104 lab=vdd}
T {3 fin: quarter of the up leg} 1920 2140 0 0 0.2 0.2 {}
C {pfet.sym} 2300 2100 0 0 {name=NRPE1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2320 2070 0 0 {name=l105 lab=rpx}
C {lab_pin.sym} 2280 2100 0 0 {name=l106 lab=en0_b}
C {lab_pin.sym} 2320 2130 0 0 {name=l107 lab=rpleg1}
C {lab_pin.sym} 2320 2100 0 0 {name=l108 lab=vdd}
T {1 fin: quarter of the enable switch} 2340 2140 0 0 0.2 0.2 {}
C {nfet.sym} 200 2400 0 0 {name=NRN1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 2370 0 0 {name=l109 lab=rnleg1}
C {lab_pin.sym} 180 2400 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 220 2430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l112 lab=vss}
T {3 fin: quarter of the down leg} 240 2440 0 0 0.2 0.2 {}
C {nfet.sym} 620 2400 0 0 {name=NRNE1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 2370 0 0 {name=l113 lab=rnx}
C {lab_pin.sym} 600 2400 0 0 {name=l114 lab=en0}
C {lab_pin.sym} 640 2430 0 0 {name=l115 lab=rnleg1}
C {lab_pin.sym} 640 2400 0 0 {name=l116 lab=vss}
T {1 fin: quarter of the enable switch} 660 2440 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2400 0 0 {name=NRP2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1060 2370 0 0 {name=l117 lab=rpleg2}
C {lab_pin.sym} 1020 2400 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 1060 2430 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l120 lab=vdd}
T {6 fin: quarter of the up leg} 1080 2440 0 0 0.2 0.2 {}
C {pfet.sym} 1460 2400 0 0 {name=NRPE2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 2370 0 0 {name=l121 lab=rpx}
C {lab_pin.sym} 1440 2400 0 0 {name=l122 lab=en1_b}
C {lab_pin.sym} 1480 2430 0 0 {name=l123 lab=rpleg2}
C {lab_pin.sym} 1480 2400 0 0 {name=l124 lab=vdd}
T {1 fin: quarter of the enable switch} 1500 2440 0 0 0.2 0.2 {}
C {nfet.sym} 1880 2400 0 0 {name=NRN2 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1900 2370 0 0 {name=l125 lab=rnleg2}
C {lab_pin.sym} 1860 2400 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 1900 2430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1900 2400 0 0 {name=l128 lab=vss}
T {6 fin: quarter of the down leg} 1920 2440 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2400 0 0 {name=NRNE2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 2370 0 0 {name=l129 lab=rnx}
C {lab_pin.sym} 2280 2400 0 0 {name=l130 lab=en1}
C {lab_pin.sym} 2320 2430 0 0 {name=l131 lab=rnleg2}
C {lab_pin.sym} 2320 2400 0 0 {name=l132 lab=vss}
T {1 fin: quarter of the enable switch} 2340 2440 0 0 0.2 0.2 {}
C {pfet.sym} 200 2700 0 0 {name=NRP3 model=pmos_lvt nfin=12}
C {lab_pin.sym} 220 2670 0 0 {name=l133 lab=rpleg3}
C {lab_pin.sym} 180 2700 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 220 2730 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 220 2700 0 0 {name=l136 lab=vdd}
T {12 fin: quarter of the up leg} 240 2740 0 0 0.2 0.2 {}
C {pfet.sym} 620 2700 0 0 {name=NRPE3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 640 2670 0 0 {name=l137 lab=rpx}
C {lab_pin.sym} 600 2700 0 0 {name=l138 lab=en2_b}
C {lab_pin.sym} 640 2730 0 0 {name=l139 lab=rpleg3}
C {lab_pin.sym} 640 2700 0 0 {name=l140 lab=vdd}
T {3 fin: quarter of the enable switch} 660 2740 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2700 0 0 {name=NRN3 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1060 2670 0 0 {name=l141 lab=rnleg3}
C {lab_pin.sym} 1020 2700 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 1060 2730 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1060 2700 0 0 {name=l144 lab=vss}
T {12 fin: quarter of the down leg} 1080 2740 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2700 0 0 {name=NRNE3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1480 2670 0 0 {name=l145 lab=rnx}
C {lab_pin.sym} 1440 2700 0 0 {name=l146 lab=en2}
C {lab_pin.sym} 1480 2730 0 0 {name=l147 lab=rnleg3}
C {lab_pin.sym} 1480 2700 0 0 {name=l148 lab=vss}
T {3 fin: quarter of the enable switch} 1500 2740 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2700 0 0 {name=NRPS model=pmos_lvt nfin=4}
C {lab_pin.sym} 1900 2670 0 0 {name=l149 lab=vrep}
C {lab_pin.sym} 1860 2700 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1900 2730 0 0 {name=l151 lab=rpx}
C {lab_pin.sym} 1900 2700 0 0 {name=l152 lab=vdd}
T {4 fin: quarter of the steering switch, always on} 1920 2740 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2700 0 0 {name=NRNS model=nmos_lvt nfin=4}
C {lab_pin.sym} 2320 2670 0 0 {name=l153 lab=vrep}
C {lab_pin.sym} 2280 2700 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 2320 2730 0 0 {name=l155 lab=rnx}
C {lab_pin.sym} 2320 2700 0 0 {name=l156 lab=vss}
T {4 fin: quarter of the steering switch, always on} 2340 2740 0 0 0.2 0.2 {}
C {cap.sym} 200 3000 0 0 {name=CR value=1p}
C {lab_pin.sym} 200 2970 0 0 {name=l157 lab=vrep}
C {lab_pin.sym} 200 3030 0 0 {name=l158 lab=vss}
T {1 pF: holds the dump node through one-sided pulses} 240 3040 0 0 0.2 0.2 {}
T {OTA: vrep against vctrl, rail-to-rail input, drives vbp} 0 3180 0 0 0.4 0.4 {}
C {nfet.sym} 200 3300 0 0 {name=NOT1 model=nmos_lvt nfin=10}
C {lab_pin.sym} 220 3270 0 0 {name=l159 lab=ntail}
C {lab_pin.sym} 180 3300 0 0 {name=l160 lab=ib}
C {lab_pin.sym} 220 3330 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 220 3300 0 0 {name=l162 lab=vss}
T {10 fin: 4 uA tail for the NMOS pair} 240 3340 0 0 0.2 0.2 {}
C {nfet.sym} 620 3300 0 0 {name=NOA1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 640 3270 0 0 {name=l163 lab=mirror}
C {lab_pin.sym} 600 3300 0 0 {name=l164 lab=vrep}
C {lab_pin.sym} 640 3330 0 0 {name=l165 lab=ntail}
C {lab_pin.sym} 640 3300 0 0 {name=l166 lab=vss}
T {20 fin: 0.1 uA a fin, covers the upper vctrl range} 660 3340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3300 0 0 {name=NOA2 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1060 3270 0 0 {name=l167 lab=vbp}
C {lab_pin.sym} 1020 3300 0 0 {name=l168 lab=vctrl}
C {lab_pin.sym} 1060 3330 0 0 {name=l169 lab=ntail}
C {lab_pin.sym} 1060 3300 0 0 {name=l170 lab=vss}
T {20 fin: matched half} 1080 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1460 3300 0 0 {name=NOL1 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1480 3270 0 0 {name=l171 lab=mirror}
C {lab_pin.sym} 1440 3300 0 0 {name=l172 lab=mirror}
C {lab_pin.sym} 1480 3330 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1480 3300 0 0 {name=l174 lab=vdd}
T {10 fin: 0.4 uA a fin, so vbp rests where the up legs need it} 1500 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3300 0 0 {name=NOL2 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1900 3270 0 0 {name=l175 lab=vbp}
C {lab_pin.sym} 1860 3300 0 0 {name=l176 lab=mirror}
C {lab_pin.sym} 1900 3330 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1900 3300 0 0 {name=l178 lab=vdd}
T {10 fin: mirror output} 1920 3340 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3300 0 0 {name=NOB1 model=nmos_lvt nfin=10}
C {lab_pin.sym} 2320 3270 0 0 {name=l179 lab=pbias}
C {lab_pin.sym} 2280 3300 0 0 {name=l180 lab=ib}
C {lab_pin.sym} 2320 3330 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2320 3300 0 0 {name=l182 lab=vss}
T {10 fin: 4 uA for the PMOS tail bias} 2340 3340 0 0 0.2 0.2 {}
C {pfet.sym} 200 3600 0 0 {name=NOB2 model=pmos_lvt nfin=10}
C {lab_pin.sym} 220 3570 0 0 {name=l183 lab=pbias}
C {lab_pin.sym} 180 3600 0 0 {name=l184 lab=pbias}
C {lab_pin.sym} 220 3630 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l186 lab=vdd}
T {10 fin: PMOS tail bias diode} 240 3640 0 0 0.2 0.2 {}
C {pfet.sym} 620 3600 0 0 {name=NOT2 model=pmos_lvt nfin=10}
C {lab_pin.sym} 640 3570 0 0 {name=l187 lab=ptail}
C {lab_pin.sym} 600 3600 0 0 {name=l188 lab=pbias}
C {lab_pin.sym} 640 3630 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 640 3600 0 0 {name=l190 lab=vdd}
T {10 fin: 4 uA tail for the PMOS pair} 660 3640 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3600 0 0 {name=NOP1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1060 3570 0 0 {name=l191 lab=fold1}
C {lab_pin.sym} 1020 3600 0 0 {name=l192 lab=vctrl}
C {lab_pin.sym} 1060 3630 0 0 {name=l193 lab=ptail}
C {lab_pin.sym} 1060 3600 0 0 {name=l194 lab=vdd}
T {20 fin: 0.1 uA a fin, covers the lower vctrl range} 1080 3640 0 0 0.2 0.2 {}
C {pfet.sym} 1460 3600 0 0 {name=NOP2 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1480 3570 0 0 {name=l195 lab=fold2}
C {lab_pin.sym} 1440 3600 0 0 {name=l196 lab=vrep}
C {lab_pin.sym} 1480 3630 0 0 {name=l197 lab=ptail}
C {lab_pin.sym} 1480 3600 0 0 {name=l198 lab=vdd}
T {20 fin: matched half} 1500 3640 0 0 0.2 0.2 {}
C {nfet.sym} 1880 3600 0 0 {name=NOF1 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1900 3570 0 0 {name=l199 lab=fold1}
C {lab_pin.sym} 1860 3600 0 0 {name=l200 lab=fold1}
C {lab_pin.sym} 1900 3630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1900 3600 0 0 {name=l202 lab=vss}
T {5 fin: folds the PMOS pair current} 1920 3640 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3600 0 0 {name=NOF2 model=nmos_lvt nfin=5}
C {lab_pin.sym} 2320 3570 0 0 {name=l203 lab=fold2}
C {lab_pin.sym} 2280 3600 0 0 {name=l204 lab=fold2}
C {lab_pin.sym} 2320 3630 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2320 3600 0 0 {name=l206 lab=vss}
T {5 fin: folds the PMOS pair current} 2340 3640 0 0 0.2 0.2 {}
C {nfet.sym} 200 3900 0 0 {name=NOF3 model=nmos_lvt nfin=5}
C {lab_pin.sym} 220 3870 0 0 {name=l207 lab=mirror}
C {lab_pin.sym} 180 3900 0 0 {name=l208 lab=fold1}
C {lab_pin.sym} 220 3930 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 220 3900 0 0 {name=l210 lab=vss}
T {5 fin: adds into the mirror diode} 240 3940 0 0 0.2 0.2 {}
C {nfet.sym} 620 3900 0 0 {name=NOF4 model=nmos_lvt nfin=5}
C {lab_pin.sym} 640 3870 0 0 {name=l211 lab=vbp}
C {lab_pin.sym} 600 3900 0 0 {name=l212 lab=fold2}
C {lab_pin.sym} 640 3930 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 640 3900 0 0 {name=l214 lab=vss}
T {5 fin: adds into the output} 660 3940 0 0 0.2 0.2 {}
C {res.sym} 1040 3900 0 0 {name=RZ value=5k}
C {lab_pin.sym} 1040 3870 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 1040 3930 0 0 {name=l216 lab=comp}
T {5 kohm: zero that gives the replica loop its phase margin} 1080 3940 0 0 0.2 0.2 {}
C {cap.sym} 1460 3900 0 0 {name=CC value=2p}
C {lab_pin.sym} 1460 3870 0 0 {name=l217 lab=comp}
C {lab_pin.sym} 1460 3930 0 0 {name=l218 lab=vdd}
T {2 pF: dominant pole, referred to vdd like the up legs} 1500 3940 0 0 0.2 0.2 {}
T {enable logic: park and rc} 0 4080 0 0 0.4 0.4 {}
C {pfet.sym} 200 4200 0 0 {name=NLP0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 4170 0 0 {name=l219 lab=parkb}
C {lab_pin.sym} 180 4200 0 0 {name=l220 lab=park}
C {lab_pin.sym} 220 4230 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 220 4200 0 0 {name=l222 lab=vdd}
T {1 fin: logic} 240 4240 0 0 0.2 0.2 {}
C {nfet.sym} 620 4200 0 0 {name=NLN0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 4170 0 0 {name=l223 lab=parkb}
C {lab_pin.sym} 600 4200 0 0 {name=l224 lab=park}
C {lab_pin.sym} 640 4230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 640 4200 0 0 {name=l226 lab=vss}
T {1 fin: logic} 660 4240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4200 0 0 {name=NLA0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 4170 0 0 {name=l227 lab=en0_b}
C {lab_pin.sym} 1020 4200 0 0 {name=l228 lab=rc0}
C {lab_pin.sym} 1060 4230 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1060 4200 0 0 {name=l230 lab=vdd}
T {1 fin: NAND with parkb} 1080 4240 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4200 0 0 {name=NLB0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 4170 0 0 {name=l231 lab=en0_b}
C {lab_pin.sym} 1440 4200 0 0 {name=l232 lab=parkb}
C {lab_pin.sym} 1480 4230 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1480 4200 0 0 {name=l234 lab=vdd}
T {1 fin: NAND with parkb} 1500 4240 0 0 0.2 0.2 {}
C {nfet.sym} 1880 4200 0 0 {name=NLC0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 4170 0 0 {name=l235 lab=en0_b}
C {lab_pin.sym} 1860 4200 0 0 {name=l236 lab=rc0}
C {lab_pin.sym} 1900 4230 0 0 {name=l237 lab=en0_s}
C {lab_pin.sym} 1900 4200 0 0 {name=l238 lab=vss}
T {1 fin: NAND stack} 1920 4240 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4200 0 0 {name=NLD0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 4170 0 0 {name=l239 lab=en0_s}
C {lab_pin.sym} 2280 4200 0 0 {name=l240 lab=parkb}
C {lab_pin.sym} 2320 4230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2320 4200 0 0 {name=l242 lab=vss}
T {1 fin: NAND stack} 2340 4240 0 0 0.2 0.2 {}
C {pfet.sym} 200 4500 0 0 {name=NLE0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 4470 0 0 {name=l243 lab=en0}
C {lab_pin.sym} 180 4500 0 0 {name=l244 lab=en0_b}
C {lab_pin.sym} 220 4530 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 220 4500 0 0 {name=l246 lab=vdd}
T {1 fin: logic} 240 4540 0 0 0.2 0.2 {}
C {nfet.sym} 620 4500 0 0 {name=NLF0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 4470 0 0 {name=l247 lab=en0}
C {lab_pin.sym} 600 4500 0 0 {name=l248 lab=en0_b}
C {lab_pin.sym} 640 4530 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 640 4500 0 0 {name=l250 lab=vss}
T {1 fin: logic} 660 4540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4500 0 0 {name=NLA1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 4470 0 0 {name=l251 lab=en1_b}
C {lab_pin.sym} 1020 4500 0 0 {name=l252 lab=rc1}
C {lab_pin.sym} 1060 4530 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1060 4500 0 0 {name=l254 lab=vdd}
T {1 fin: NAND with parkb} 1080 4540 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4500 0 0 {name=NLB1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 4470 0 0 {name=l255 lab=en1_b}
C {lab_pin.sym} 1440 4500 0 0 {name=l256 lab=parkb}
C {lab_pin.sym} 1480 4530 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1480 4500 0 0 {name=l258 lab=vdd}
T {1 fin: NAND with parkb} 1500 4540 0 0 0.2 0.2 {}
C {nfet.sym} 1880 4500 0 0 {name=NLC1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 4470 0 0 {name=l259 lab=en1_b}
C {lab_pin.sym} 1860 4500 0 0 {name=l260 lab=rc1}
C {lab_pin.sym} 1900 4530 0 0 {name=l261 lab=en1_s}
C {lab_pin.sym} 1900 4500 0 0 {name=l262 lab=vss}
T {1 fin: NAND stack} 1920 4540 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4500 0 0 {name=NLD1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 4470 0 0 {name=l263 lab=en1_s}
C {lab_pin.sym} 2280 4500 0 0 {name=l264 lab=parkb}
C {lab_pin.sym} 2320 4530 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2320 4500 0 0 {name=l266 lab=vss}
T {1 fin: NAND stack} 2340 4540 0 0 0.2 0.2 {}
C {pfet.sym} 200 4800 0 0 {name=NLE1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 4770 0 0 {name=l267 lab=en1}
C {lab_pin.sym} 180 4800 0 0 {name=l268 lab=en1_b}
C {lab_pin.sym} 220 4830 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 220 4800 0 0 {name=l270 lab=vdd}
T {1 fin: logic} 240 4840 0 0 0.2 0.2 {}
C {nfet.sym} 620 4800 0 0 {name=NLF1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 4770 0 0 {name=l271 lab=en1}
C {lab_pin.sym} 600 4800 0 0 {name=l272 lab=en1_b}
C {lab_pin.sym} 640 4830 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 640 4800 0 0 {name=l274 lab=vss}
T {1 fin: logic} 660 4840 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4800 0 0 {name=NLA2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 4770 0 0 {name=l275 lab=en2_b}
C {lab_pin.sym} 1020 4800 0 0 {name=l276 lab=rc2}
C {lab_pin.sym} 1060 4830 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1060 4800 0 0 {name=l278 lab=vdd}
T {1 fin: NAND with parkb} 1080 4840 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4800 0 0 {name=NLB2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 4770 0 0 {name=l279 lab=en2_b}
C {lab_pin.sym} 1440 4800 0 0 {name=l280 lab=parkb}
C {lab_pin.sym} 1480 4830 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1480 4800 0 0 {name=l282 lab=vdd}
T {1 fin: NAND with parkb} 1500 4840 0 0 0.2 0.2 {}
C {nfet.sym} 1880 4800 0 0 {name=NLC2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1900 4770 0 0 {name=l283 lab=en2_b}
C {lab_pin.sym} 1860 4800 0 0 {name=l284 lab=rc2}
C {lab_pin.sym} 1900 4830 0 0 {name=l285 lab=en2_s}
C {lab_pin.sym} 1900 4800 0 0 {name=l286 lab=vss}
T {1 fin: NAND stack} 1920 4840 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4800 0 0 {name=NLD2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 4770 0 0 {name=l287 lab=en2_s}
C {lab_pin.sym} 2280 4800 0 0 {name=l288 lab=parkb}
C {lab_pin.sym} 2320 4830 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 2320 4800 0 0 {name=l290 lab=vss}
T {1 fin: NAND stack} 2340 4840 0 0 0.2 0.2 {}
C {pfet.sym} 200 5100 0 0 {name=NLE2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 5070 0 0 {name=l291 lab=en2}
C {lab_pin.sym} 180 5100 0 0 {name=l292 lab=en2_b}
C {lab_pin.sym} 220 5130 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 220 5100 0 0 {name=l294 lab=vdd}
T {1 fin: logic} 240 5140 0 0 0.2 0.2 {}
C {nfet.sym} 620 5100 0 0 {name=NLF2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 5070 0 0 {name=l295 lab=en2}
C {lab_pin.sym} 600 5100 0 0 {name=l296 lab=en2_b}
C {lab_pin.sym} 640 5130 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 640 5100 0 0 {name=l298 lab=vss}
T {1 fin: logic} 660 5140 0 0 0.2 0.2 {}
