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
C {ipin.sym} -400 160 0 0 {name=p10 lab=rc3}
C {ipin.sym} -400 200 0 0 {name=p11 lab=park}
C {ipin.sym} -400 240 0 0 {name=p12 lab=ib}
C {opin.sym} -400 280 0 0 {name=p13 lab=vctrl}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l367 lab=comp}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l368 lab=d0}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l369 lab=d1}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l370 lab=d2}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l371 lab=fold1}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l372 lab=fold2}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l373 lab=gbs}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l374 lab=gd}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l375 lab=gdb}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l376 lab=gds}
C {wire.sym} -700 200 0 0 {name=CW11}
C {lab_pin.sym} -700 200 0 0 {name=l377 lab=ges}
C {wire.sym} -700 240 0 0 {name=CW12}
C {lab_pin.sym} -700 240 0 0 {name=l378 lab=gu}
C {wire.sym} -700 280 0 0 {name=CW13}
C {lab_pin.sym} -700 280 0 0 {name=l379 lab=gub}
C {wire.sym} -700 320 0 0 {name=CW14}
C {lab_pin.sym} -700 320 0 0 {name=l380 lab=gus}
C {wire.sym} -700 360 0 0 {name=CW15}
C {lab_pin.sym} -700 360 0 0 {name=l381 lab=mirror}
C {wire.sym} -700 400 0 0 {name=CW16}
C {lab_pin.sym} -700 400 0 0 {name=l382 lab=nleg0}
C {wire.sym} -700 440 0 0 {name=CW17}
C {lab_pin.sym} -700 440 0 0 {name=l383 lab=nleg1}
C {wire.sym} -700 480 0 0 {name=CW18}
C {lab_pin.sym} -700 480 0 0 {name=l384 lab=nleg2}
C {wire.sym} -700 520 0 0 {name=CW19}
C {lab_pin.sym} -700 520 0 0 {name=l385 lab=nleg3}
C {wire.sym} -700 560 0 0 {name=CW20}
C {lab_pin.sym} -700 560 0 0 {name=l386 lab=ntail}
C {wire.sym} -700 600 0 0 {name=CW21}
C {lab_pin.sym} -700 600 0 0 {name=l387 lab=nx}
C {wire.sym} -700 640 0 0 {name=CW22}
C {lab_pin.sym} -700 640 0 0 {name=l388 lab=parkb}
C {wire.sym} -700 680 0 0 {name=CW23}
C {lab_pin.sym} -700 680 0 0 {name=l389 lab=pbias}
C {wire.sym} -700 720 0 0 {name=CW24}
C {lab_pin.sym} -700 720 0 0 {name=l390 lab=pleg0}
C {wire.sym} -700 760 0 0 {name=CW25}
C {lab_pin.sym} -700 760 0 0 {name=l391 lab=pleg1}
C {wire.sym} -700 800 0 0 {name=CW26}
C {lab_pin.sym} -700 800 0 0 {name=l392 lab=pleg2}
C {wire.sym} -700 840 0 0 {name=CW27}
C {lab_pin.sym} -700 840 0 0 {name=l393 lab=pleg3}
C {wire.sym} -700 880 0 0 {name=CW28}
C {lab_pin.sym} -700 880 0 0 {name=l394 lab=ptail}
C {wire.sym} -700 920 0 0 {name=CW29}
C {lab_pin.sym} -700 920 0 0 {name=l395 lab=px}
C {wire.sym} -700 960 0 0 {name=CW30}
C {lab_pin.sym} -700 960 0 0 {name=l396 lab=rc0_b}
C {wire.sym} -700 1000 0 0 {name=CW31}
C {lab_pin.sym} -700 1000 0 0 {name=l397 lab=rc1_b}
C {wire.sym} -700 1040 0 0 {name=CW32}
C {lab_pin.sym} -700 1040 0 0 {name=l398 lab=rc23}
C {wire.sym} -700 1080 0 0 {name=CW33}
C {lab_pin.sym} -700 1080 0 0 {name=l399 lab=rc23_b}
C {wire.sym} -700 1120 0 0 {name=CW34}
C {lab_pin.sym} -700 1120 0 0 {name=l400 lab=rc2_b}
C {wire.sym} -700 1160 0 0 {name=CW35}
C {lab_pin.sym} -700 1160 0 0 {name=l401 lab=rc3_b}
C {wire.sym} -700 1200 0 0 {name=CW36}
C {lab_pin.sym} -700 1200 0 0 {name=l402 lab=rcs}
C {wire.sym} -700 1240 0 0 {name=CW37}
C {lab_pin.sym} -700 1240 0 0 {name=l403 lab=rnleg0}
C {wire.sym} -700 1280 0 0 {name=CW38}
C {lab_pin.sym} -700 1280 0 0 {name=l404 lab=rnleg1}
C {wire.sym} -700 1320 0 0 {name=CW39}
C {lab_pin.sym} -700 1320 0 0 {name=l405 lab=rnleg2}
C {wire.sym} -700 1360 0 0 {name=CW40}
C {lab_pin.sym} -700 1360 0 0 {name=l406 lab=rnleg3}
C {wire.sym} -700 1400 0 0 {name=CW41}
C {lab_pin.sym} -700 1400 0 0 {name=l407 lab=rnx}
C {wire.sym} -700 1440 0 0 {name=CW42}
C {lab_pin.sym} -700 1440 0 0 {name=l408 lab=rpleg0}
C {wire.sym} -700 1480 0 0 {name=CW43}
C {lab_pin.sym} -700 1480 0 0 {name=l409 lab=rpleg1}
C {wire.sym} -700 1520 0 0 {name=CW44}
C {lab_pin.sym} -700 1520 0 0 {name=l410 lab=rpleg2}
C {wire.sym} -700 1560 0 0 {name=CW45}
C {lab_pin.sym} -700 1560 0 0 {name=l411 lab=rpleg3}
C {wire.sym} -700 1600 0 0 {name=CW46}
C {lab_pin.sym} -700 1600 0 0 {name=l412 lab=rpx}
C {wire.sym} -700 1640 0 0 {name=CW47}
C {lab_pin.sym} -700 1640 0 0 {name=l413 lab=vbp}
C {wire.sym} -700 1680 0 0 {name=CW48}
C {lab_pin.sym} -700 1680 0 0 {name=l414 lab=vctrl}
C {wire.sym} -700 1720 0 0 {name=CW49}
C {lab_pin.sym} -700 1720 0 0 {name=l415 lab=vrep}
C {wire.sym} -700 1760 0 0 {name=CW50}
C {lab_pin.sym} -700 1760 0 0 {name=l416 lab=wake}
C {wire.sym} -700 1800 0 0 {name=CW51}
C {lab_pin.sym} -700 1800 0 0 {name=l417 lab=wakep}
C {wire.sym} -700 1840 0 0 {name=CW52}
C {lab_pin.sym} -700 1840 0 0 {name=l445 lab=dbf1}
C {wire.sym} -700 1880 0 0 {name=CW53}
C {lab_pin.sym} -700 1880 0 0 {name=l446 lab=dbf2}
C {wire.sym} -700 1920 0 0 {name=CW54}
C {lab_pin.sym} -700 1920 0 0 {name=l447 lab=dbmir}
C {wire.sym} -700 1960 0 0 {name=CW55}
C {lab_pin.sym} -700 1960 0 0 {name=l448 lab=dbnt}
C {wire.sym} -700 2000 0 0 {name=CW56}
C {lab_pin.sym} -700 2000 0 0 {name=l449 lab=dbpt}
C {wire.sym} -700 2040 0 0 {name=CW57}
C {lab_pin.sym} -700 2040 0 0 {name=l450 lab=vdump}
C {wire.sym} -700 2080 0 0 {name=CW58}
C {lab_pin.sym} -700 2080 0 0 {name=l451 lab=vflt}
C {wire.sym} -700 2120 0 0 {name=CW59}
C {lab_pin.sym} -700 2120 0 0 {name=l528 lab=dbl1}
C {wire.sym} -700 2160 0 0 {name=CW60}
C {lab_pin.sym} -700 2160 0 0 {name=l529 lab=dbl2}
C {wire.sym} -700 2200 0 0 {name=CW61}
C {lab_pin.sym} -700 2200 0 0 {name=l530 lab=dbs1}
C {wire.sym} -700 2240 0 0 {name=CW62}
C {lab_pin.sym} -700 2240 0 0 {name=l531 lab=dbs2}
C {wire.sym} -700 2280 0 0 {name=CW63}
C {lab_pin.sym} -700 2280 0 0 {name=l532 lab=dbs3}
C {wire.sym} -700 2320 0 0 {name=CW64}
C {lab_pin.sym} -700 2320 0 0 {name=l533 lab=dbs4}
T {bias diode: rc0 and rc1 remove fins, the fine trim step} 0 180 0 0 0.4 0.4 {}
C {nfet.sym} 200 300 0 0 {name=NB0 model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
T {32 fin: diode, always in} 240 340 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=NB0S model=nmos_lvt nfin=32}
C {lab_pin.sym} 640 270 0 0 {name=l5 lab=d0}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 640 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l8 lab=vss}
T {32 fin: matches the switched diode legs} 660 340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 300 0 0 {name=NB1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 270 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1060 330 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 1060 300 0 0 {name=l12 lab=vss}
T {2 fin: out with rc0, 38/36 = 1.0556 against 1.0575} 1080 340 0 0 0.2 0.2 {}
C {nfet.sym} 1460 300 0 0 {name=NB1S model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 270 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1440 300 0 0 {name=l14 lab=rc0_b}
C {lab_pin.sym} 1480 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l16 lab=vss}
T {2 fin: same density as the diode} 1500 340 0 0 0.2 0.2 {}
C {nfet.sym} 1880 300 0 0 {name=NB2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1900 270 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1860 300 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1900 330 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1900 300 0 0 {name=l20 lab=vss}
T {4 fin: out with rc1, 38/34 = 1.1176 against 1.1183} 1920 340 0 0 0.2 0.2 {}
C {nfet.sym} 2300 300 0 0 {name=NB2S model=nmos_lvt nfin=4}
C {lab_pin.sym} 2320 270 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 2280 300 0 0 {name=l22 lab=rc1_b}
C {lab_pin.sym} 2320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 300 0 0 {name=l24 lab=vss}
T {4 fin: same density as the diode} 2340 340 0 0 0.2 0.2 {}
T {down legs: rc2 and rc3 add legs, the coarse trim step} 0 600 0 0 0.4 0.4 {}
C {nfet.sym} 200 720 0 0 {name=NDS0 model=nmos_lvt nfin=80}
C {lab_pin.sym} 220 690 0 0 {name=l25 lab=nleg0}
C {lab_pin.sym} 180 720 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 220 750 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l28 lab=vss}
T {80 fin: unit leg, 25.6 uA at code 0} 240 760 0 0 0.2 0.2 {}
C {nfet.sym} 620 720 0 0 {name=NDE0 model=nmos_lvt nfin=80}
C {lab_pin.sym} 640 690 0 0 {name=l29 lab=nx}
C {lab_pin.sym} 600 720 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 640 750 0 0 {name=l31 lab=nleg0}
C {lab_pin.sym} 640 720 0 0 {name=l32 lab=vss}
T {80 fin: enable, as wide as the leg} 660 760 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=NDS1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1060 690 0 0 {name=l33 lab=nleg1}
C {lab_pin.sym} 1020 720 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1060 750 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1060 720 0 0 {name=l36 lab=vss}
T {20 fin: rc2, 1.25 against 1.0575^4} 1080 760 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=NDE1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1480 690 0 0 {name=l37 lab=nx}
C {lab_pin.sym} 1440 720 0 0 {name=l38 lab=rc2}
C {lab_pin.sym} 1480 750 0 0 {name=l39 lab=nleg1}
C {lab_pin.sym} 1480 720 0 0 {name=l40 lab=vss}
T {20 fin: enable, as wide as the leg} 1500 760 0 0 0.2 0.2 {}
C {nfet.sym} 1880 720 0 0 {name=NDS2 model=nmos_lvt nfin=45}
C {lab_pin.sym} 1900 690 0 0 {name=l41 lab=nleg2}
C {lab_pin.sym} 1860 720 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1900 750 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1900 720 0 0 {name=l44 lab=vss}
T {45 fin: rc3, 1.5625 against 1.0575^8} 1920 760 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=NDE2 model=nmos_lvt nfin=45}
C {lab_pin.sym} 2320 690 0 0 {name=l45 lab=nx}
C {lab_pin.sym} 2280 720 0 0 {name=l46 lab=rc3}
C {lab_pin.sym} 2320 750 0 0 {name=l47 lab=nleg2}
C {lab_pin.sym} 2320 720 0 0 {name=l48 lab=vss}
T {45 fin: enable, as wide as the leg} 2340 760 0 0 0.2 0.2 {}
C {nfet.sym} 200 1020 0 0 {name=NDS3 model=nmos_lvt nfin=11}
C {lab_pin.sym} 220 990 0 0 {name=l49 lab=nleg3}
C {lab_pin.sym} 180 1020 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 220 1050 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 1020 0 0 {name=l52 lab=vss}
T {11 fin: rc2 and rc3, 1.95 against 1.0575^12} 240 1060 0 0 0.2 0.2 {}
C {nfet.sym} 620 1020 0 0 {name=NDE3 model=nmos_lvt nfin=11}
C {lab_pin.sym} 640 990 0 0 {name=l53 lab=nx}
C {lab_pin.sym} 600 1020 0 0 {name=l54 lab=rc23}
C {lab_pin.sym} 640 1050 0 0 {name=l55 lab=nleg3}
C {lab_pin.sym} 640 1020 0 0 {name=l56 lab=vss}
T {11 fin: enable, as wide as the leg} 660 1060 0 0 0.2 0.2 {}
T {up legs: PMOS copies set by the OTA} 0 1320 0 0 0.4 0.4 {}
C {pfet.sym} 200 1440 0 0 {name=NUS0 model=pmos_lvt nfin=80}
C {lab_pin.sym} 220 1410 0 0 {name=l57 lab=pleg0}
C {lab_pin.sym} 180 1440 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 220 1470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 220 1440 0 0 {name=l60 lab=vdd}
T {80 fin: same fins as the down leg} 240 1480 0 0 0.2 0.2 {}
C {pfet.sym} 620 1440 0 0 {name=NUE0 model=pmos_lvt nfin=80}
C {lab_pin.sym} 640 1410 0 0 {name=l61 lab=px}
C {lab_pin.sym} 600 1440 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 640 1470 0 0 {name=l63 lab=pleg0}
C {lab_pin.sym} 640 1440 0 0 {name=l64 lab=vdd}
T {80 fin: enable, as wide as the leg} 660 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=NUS1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1060 1410 0 0 {name=l65 lab=pleg1}
C {lab_pin.sym} 1020 1440 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1060 1470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 1440 0 0 {name=l68 lab=vdd}
T {20 fin: same fins as the down leg} 1080 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1460 1440 0 0 {name=NUE1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1480 1410 0 0 {name=l69 lab=px}
C {lab_pin.sym} 1440 1440 0 0 {name=l70 lab=rc2_b}
C {lab_pin.sym} 1480 1470 0 0 {name=l71 lab=pleg1}
C {lab_pin.sym} 1480 1440 0 0 {name=l72 lab=vdd}
T {20 fin: enable, as wide as the leg} 1500 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1440 0 0 {name=NUS2 model=pmos_lvt nfin=45}
C {lab_pin.sym} 1900 1410 0 0 {name=l73 lab=pleg2}
C {lab_pin.sym} 1860 1440 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1900 1470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1900 1440 0 0 {name=l76 lab=vdd}
T {45 fin: same fins as the down leg} 1920 1480 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1440 0 0 {name=NUE2 model=pmos_lvt nfin=45}
C {lab_pin.sym} 2320 1410 0 0 {name=l77 lab=px}
C {lab_pin.sym} 2280 1440 0 0 {name=l78 lab=rc3_b}
C {lab_pin.sym} 2320 1470 0 0 {name=l79 lab=pleg2}
C {lab_pin.sym} 2320 1440 0 0 {name=l80 lab=vdd}
T {45 fin: enable, as wide as the leg} 2340 1480 0 0 0.2 0.2 {}
C {pfet.sym} 200 1740 0 0 {name=NUS3 model=pmos_lvt nfin=11}
C {lab_pin.sym} 220 1710 0 0 {name=l81 lab=pleg3}
C {lab_pin.sym} 180 1740 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 220 1770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1740 0 0 {name=l84 lab=vdd}
T {11 fin: same fins as the down leg} 240 1780 0 0 0.2 0.2 {}
C {pfet.sym} 620 1740 0 0 {name=NUE3 model=pmos_lvt nfin=11}
C {lab_pin.sym} 640 1710 0 0 {name=l85 lab=px}
C {lab_pin.sym} 600 1740 0 0 {name=l86 lab=rc23_b}
C {lab_pin.sym} 640 1770 0 0 {name=l87 lab=pleg3}
C {lab_pin.sym} 640 1740 0 0 {name=l88 lab=vdd}
T {11 fin: enable, as wide as the leg} 660 1780 0 0 0.2 0.2 {}
T {replica: a quarter of every leg, enabled with it} 0 2040 0 0 0.4 0.4 {}
C {nfet.sym} 200 2160 0 0 {name=NRN0 model=nmos_lvt nfin=20}
C {lab_pin.sym} 220 2130 0 0 {name=l89 lab=rnleg0}
C {lab_pin.sym} 180 2160 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 220 2190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 2160 0 0 {name=l92 lab=vss}
T {20 fin: a quarter of the leg} 240 2200 0 0 0.2 0.2 {}
C {nfet.sym} 620 2160 0 0 {name=NRNE0 model=nmos_lvt nfin=20}
C {lab_pin.sym} 640 2130 0 0 {name=l93 lab=rnx}
C {lab_pin.sym} 600 2160 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 640 2190 0 0 {name=l95 lab=rnleg0}
C {lab_pin.sym} 640 2160 0 0 {name=l96 lab=vss}
T {20 fin: enable} 660 2200 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2160 0 0 {name=NRP0 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1060 2130 0 0 {name=l97 lab=rpleg0}
C {lab_pin.sym} 1020 2160 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 1060 2190 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1060 2160 0 0 {name=l100 lab=vdd}
T {20 fin: same fins as the replica down leg} 1080 2200 0 0 0.2 0.2 {}
C {pfet.sym} 1460 2160 0 0 {name=NRPE0 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1480 2130 0 0 {name=l101 lab=rpx}
C {lab_pin.sym} 1440 2160 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1480 2190 0 0 {name=l103 lab=rpleg0}
C {lab_pin.sym} 1480 2160 0 0 {name=l104 lab=vdd}
T {20 fin: enable} 1500 2200 0 0 0.2 0.2 {}
C {nfet.sym} 1880 2160 0 0 {name=NRN1 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1900 2130 0 0 {name=l105 lab=rnleg1}
C {lab_pin.sym} 1860 2160 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 1900 2190 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1900 2160 0 0 {name=l108 lab=vss}
T {5 fin: a quarter of the leg} 1920 2200 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2160 0 0 {name=NRNE1 model=nmos_lvt nfin=5}
C {lab_pin.sym} 2320 2130 0 0 {name=l109 lab=rnx}
C {lab_pin.sym} 2280 2160 0 0 {name=l110 lab=rc2}
C {lab_pin.sym} 2320 2190 0 0 {name=l111 lab=rnleg1}
C {lab_pin.sym} 2320 2160 0 0 {name=l112 lab=vss}
T {5 fin: enable} 2340 2200 0 0 0.2 0.2 {}
C {pfet.sym} 200 2460 0 0 {name=NRP1 model=pmos_lvt nfin=5}
C {lab_pin.sym} 220 2430 0 0 {name=l113 lab=rpleg1}
C {lab_pin.sym} 180 2460 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 220 2490 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 220 2460 0 0 {name=l116 lab=vdd}
T {5 fin: same fins as the replica down leg} 240 2500 0 0 0.2 0.2 {}
C {pfet.sym} 620 2460 0 0 {name=NRPE1 model=pmos_lvt nfin=5}
C {lab_pin.sym} 640 2430 0 0 {name=l117 lab=rpx}
C {lab_pin.sym} 600 2460 0 0 {name=l118 lab=rc2_b}
C {lab_pin.sym} 640 2490 0 0 {name=l119 lab=rpleg1}
C {lab_pin.sym} 640 2460 0 0 {name=l120 lab=vdd}
T {5 fin: enable} 660 2500 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2460 0 0 {name=NRN2 model=nmos_lvt nfin=11}
C {lab_pin.sym} 1060 2430 0 0 {name=l121 lab=rnleg2}
C {lab_pin.sym} 1020 2460 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 1060 2490 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1060 2460 0 0 {name=l124 lab=vss}
T {11 fin: nearest to a quarter} 1080 2500 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2460 0 0 {name=NRNE2 model=nmos_lvt nfin=11}
C {lab_pin.sym} 1480 2430 0 0 {name=l125 lab=rnx}
C {lab_pin.sym} 1440 2460 0 0 {name=l126 lab=rc3}
C {lab_pin.sym} 1480 2490 0 0 {name=l127 lab=rnleg2}
C {lab_pin.sym} 1480 2460 0 0 {name=l128 lab=vss}
T {11 fin: enable} 1500 2500 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2460 0 0 {name=NRP2 model=pmos_lvt nfin=11}
C {lab_pin.sym} 1900 2430 0 0 {name=l129 lab=rpleg2}
C {lab_pin.sym} 1860 2460 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 1900 2490 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1900 2460 0 0 {name=l132 lab=vdd}
T {11 fin: same fins as the replica down leg} 1920 2500 0 0 0.2 0.2 {}
C {pfet.sym} 2300 2460 0 0 {name=NRPE2 model=pmos_lvt nfin=11}
C {lab_pin.sym} 2320 2430 0 0 {name=l133 lab=rpx}
C {lab_pin.sym} 2280 2460 0 0 {name=l134 lab=rc3_b}
C {lab_pin.sym} 2320 2490 0 0 {name=l135 lab=rpleg2}
C {lab_pin.sym} 2320 2460 0 0 {name=l136 lab=vdd}
T {11 fin: enable} 2340 2500 0 0 0.2 0.2 {}
C {nfet.sym} 200 2760 0 0 {name=NRN3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 2730 0 0 {name=l137 lab=rnleg3}
C {lab_pin.sym} 180 2760 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 220 2790 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 220 2760 0 0 {name=l140 lab=vss}
T {3 fin: nearest to a quarter} 240 2800 0 0 0.2 0.2 {}
C {nfet.sym} 620 2760 0 0 {name=NRNE3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 640 2730 0 0 {name=l141 lab=rnx}
C {lab_pin.sym} 600 2760 0 0 {name=l142 lab=rc23}
C {lab_pin.sym} 640 2790 0 0 {name=l143 lab=rnleg3}
C {lab_pin.sym} 640 2760 0 0 {name=l144 lab=vss}
T {3 fin: enable} 660 2800 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2760 0 0 {name=NRP3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 2730 0 0 {name=l145 lab=rpleg3}
C {lab_pin.sym} 1020 2760 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 1060 2790 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 2760 0 0 {name=l148 lab=vdd}
T {3 fin: same fins as the replica down leg} 1080 2800 0 0 0.2 0.2 {}
C {pfet.sym} 1460 2760 0 0 {name=NRPE3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1480 2730 0 0 {name=l149 lab=rpx}
C {lab_pin.sym} 1440 2760 0 0 {name=l150 lab=rc23_b}
C {lab_pin.sym} 1480 2790 0 0 {name=l151 lab=rpleg3}
C {lab_pin.sym} 1480 2760 0 0 {name=l152 lab=vdd}
T {3 fin: enable} 1500 2800 0 0 0.2 0.2 {}
T {steering: output, or the dump node while idle or parked} 0 3060 0 0 0.4 0.4 {}
C {pfet.sym} 200 3180 0 0 {name=NSU model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 3150 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 180 3180 0 0 {name=l154 lab=gu}
C {lab_pin.sym} 220 3210 0 0 {name=l155 lab=px}
C {lab_pin.sym} 220 3180 0 0 {name=l156 lab=vdd}
T {16 fin: up switch, 3.7 uA a fin at code 15} 240 3220 0 0 0.2 0.2 {}
C {pfet.sym} 620 3180 0 0 {name=NSUD model=pmos_lvt nfin=16}
C {lab_pin.sym} 640 3150 0 0 {name=l157 lab=vdump}
C {lab_pin.sym} 600 3180 0 0 {name=l158 lab=gub}
C {lab_pin.sym} 640 3210 0 0 {name=l159 lab=px}
C {lab_pin.sym} 640 3180 0 0 {name=l160 lab=vdd}
T {16 fin: dump twin of the up switch, into vdump} 660 3220 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3180 0 0 {name=NSD model=nmos_lvt nfin=16}
C {lab_pin.sym} 1060 3150 0 0 {name=l161 lab=vctrl}
C {lab_pin.sym} 1020 3180 0 0 {name=l162 lab=gd}
C {lab_pin.sym} 1060 3210 0 0 {name=l163 lab=nx}
C {lab_pin.sym} 1060 3180 0 0 {name=l164 lab=vss}
T {16 fin: down switch, 3.7 uA a fin at code 15} 1080 3220 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3180 0 0 {name=NSDD model=nmos_lvt nfin=16}
C {lab_pin.sym} 1480 3150 0 0 {name=l165 lab=vdump}
C {lab_pin.sym} 1440 3180 0 0 {name=l166 lab=gdb}
C {lab_pin.sym} 1480 3210 0 0 {name=l167 lab=nx}
C {lab_pin.sym} 1480 3180 0 0 {name=l168 lab=vss}
T {16 fin: dump twin of the down switch, into vdump} 1500 3220 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3180 0 0 {name=NRPS model=pmos_lvt nfin=4}
C {lab_pin.sym} 1900 3150 0 0 {name=l169 lab=vrep}
C {lab_pin.sym} 1860 3180 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1900 3210 0 0 {name=l171 lab=rpx}
C {lab_pin.sym} 1900 3180 0 0 {name=l172 lab=vdd}
T {4 fin: quarter of the up switch, always on} 1920 3220 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3180 0 0 {name=NRNS model=nmos_lvt nfin=4}
C {lab_pin.sym} 2320 3150 0 0 {name=l173 lab=vrep}
C {lab_pin.sym} 2280 3180 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 2320 3210 0 0 {name=l175 lab=rnx}
C {lab_pin.sym} 2320 3180 0 0 {name=l176 lab=vss}
T {4 fin: quarter of the down switch, always on} 2340 3220 0 0 0.2 0.2 {}
C {cap.sym} 200 3480 0 0 {name=CR value=250f}
C {lab_pin.sym} 200 3450 0 0 {name=l177 lab=vrep}
C {lab_pin.sym} 200 3510 0 0 {name=l178 lab=vss}
T {250 fF: replica node alone, second pole of the replica loop near its old place} 240 3520 0 0 0.2 0.2 {}
C {cap.sym} 620 3480 0 0 {name=CD value=3p}
C {lab_pin.sym} 620 3450 0 0 {name=l442 lab=vdump}
C {lab_pin.sym} 620 3510 0 0 {name=l443 lab=vss}
T {3 pF: a 300 ps pulse dips vdump 4 mV, 0.4 % of its charge shared back from px or nx} 660 3520 0 0 0.2 0.2 {}
T {steering drive: park forces both legs into the dump node} 0 3780 0 0 0.4 0.4 {}
C {nfet.sym} 200 3900 0 0 {name=NGU1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 3870 0 0 {name=l179 lab=gu}
C {lab_pin.sym} 180 3900 0 0 {name=l180 lab=up}
C {lab_pin.sym} 220 3930 0 0 {name=l181 lab=gus}
C {lab_pin.sym} 220 3900 0 0 {name=l182 lab=vss}
T {4 fin: NAND(up, parkb), up on the output side} 240 3940 0 0 0.2 0.2 {}
C {nfet.sym} 620 3900 0 0 {name=NGU2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 640 3870 0 0 {name=l183 lab=gus}
C {lab_pin.sym} 600 3900 0 0 {name=l184 lab=parkb}
C {lab_pin.sym} 640 3930 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 640 3900 0 0 {name=l186 lab=vss}
T {4 fin: NAND stack} 660 3940 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3900 0 0 {name=NGU3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 3870 0 0 {name=l187 lab=gu}
C {lab_pin.sym} 1020 3900 0 0 {name=l188 lab=up}
C {lab_pin.sym} 1060 3930 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1060 3900 0 0 {name=l190 lab=vdd}
T {3 fin: NAND pull-up} 1080 3940 0 0 0.2 0.2 {}
C {pfet.sym} 1460 3900 0 0 {name=NGU4 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1480 3870 0 0 {name=l191 lab=gu}
C {lab_pin.sym} 1440 3900 0 0 {name=l192 lab=parkb}
C {lab_pin.sym} 1480 3930 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1480 3900 0 0 {name=l194 lab=vdd}
T {3 fin: NAND pull-up} 1500 3940 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3900 0 0 {name=NGB1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1900 3870 0 0 {name=l195 lab=gub}
C {lab_pin.sym} 1860 3900 0 0 {name=l196 lab=upb}
C {lab_pin.sym} 1900 3930 0 0 {name=l197 lab=gbs}
C {lab_pin.sym} 1900 3900 0 0 {name=l198 lab=vdd}
T {6 fin: NOR(upb, park), upb on the output side} 1920 3940 0 0 0.2 0.2 {}
C {pfet.sym} 2300 3900 0 0 {name=NGB2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2320 3870 0 0 {name=l199 lab=gbs}
C {lab_pin.sym} 2280 3900 0 0 {name=l200 lab=park}
C {lab_pin.sym} 2320 3930 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2320 3900 0 0 {name=l202 lab=vdd}
T {6 fin: NOR stack} 2340 3940 0 0 0.2 0.2 {}
C {nfet.sym} 200 4200 0 0 {name=NGB3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 4170 0 0 {name=l203 lab=gub}
C {lab_pin.sym} 180 4200 0 0 {name=l204 lab=upb}
C {lab_pin.sym} 220 4230 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 220 4200 0 0 {name=l206 lab=vss}
T {3 fin: NOR pull-down} 240 4240 0 0 0.2 0.2 {}
C {nfet.sym} 620 4200 0 0 {name=NGB4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 640 4170 0 0 {name=l207 lab=gub}
C {lab_pin.sym} 600 4200 0 0 {name=l208 lab=park}
C {lab_pin.sym} 640 4230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 640 4200 0 0 {name=l210 lab=vss}
T {3 fin: NOR pull-down} 660 4240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4200 0 0 {name=NGD1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1060 4170 0 0 {name=l211 lab=gd}
C {lab_pin.sym} 1020 4200 0 0 {name=l212 lab=dnb}
C {lab_pin.sym} 1060 4230 0 0 {name=l213 lab=gds}
C {lab_pin.sym} 1060 4200 0 0 {name=l214 lab=vdd}
T {6 fin: NOR(dnb, park), dnb on the output side} 1080 4240 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4200 0 0 {name=NGD2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1480 4170 0 0 {name=l215 lab=gds}
C {lab_pin.sym} 1440 4200 0 0 {name=l216 lab=park}
C {lab_pin.sym} 1480 4230 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1480 4200 0 0 {name=l218 lab=vdd}
T {6 fin: NOR stack} 1500 4240 0 0 0.2 0.2 {}
C {nfet.sym} 1880 4200 0 0 {name=NGD3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1900 4170 0 0 {name=l219 lab=gd}
C {lab_pin.sym} 1860 4200 0 0 {name=l220 lab=dnb}
C {lab_pin.sym} 1900 4230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1900 4200 0 0 {name=l222 lab=vss}
T {3 fin: NOR pull-down} 1920 4240 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4200 0 0 {name=NGD4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2320 4170 0 0 {name=l223 lab=gd}
C {lab_pin.sym} 2280 4200 0 0 {name=l224 lab=park}
C {lab_pin.sym} 2320 4230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2320 4200 0 0 {name=l226 lab=vss}
T {3 fin: NOR pull-down} 2340 4240 0 0 0.2 0.2 {}
C {nfet.sym} 200 4500 0 0 {name=NGE1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 4470 0 0 {name=l227 lab=gdb}
C {lab_pin.sym} 180 4500 0 0 {name=l228 lab=dn}
C {lab_pin.sym} 220 4530 0 0 {name=l229 lab=ges}
C {lab_pin.sym} 220 4500 0 0 {name=l230 lab=vss}
T {4 fin: NAND(dn, parkb), dn on the output side} 240 4540 0 0 0.2 0.2 {}
C {nfet.sym} 620 4500 0 0 {name=NGE2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 640 4470 0 0 {name=l231 lab=ges}
C {lab_pin.sym} 600 4500 0 0 {name=l232 lab=parkb}
C {lab_pin.sym} 640 4530 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 640 4500 0 0 {name=l234 lab=vss}
T {4 fin: NAND stack} 660 4540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4500 0 0 {name=NGE3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 4470 0 0 {name=l235 lab=gdb}
C {lab_pin.sym} 1020 4500 0 0 {name=l236 lab=dn}
C {lab_pin.sym} 1060 4530 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1060 4500 0 0 {name=l238 lab=vdd}
T {3 fin: NAND pull-up} 1080 4540 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4500 0 0 {name=NGE4 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1480 4470 0 0 {name=l239 lab=gdb}
C {lab_pin.sym} 1440 4500 0 0 {name=l240 lab=parkb}
C {lab_pin.sym} 1480 4530 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1480 4500 0 0 {name=l242 lab=vdd}
T {3 fin: NAND pull-up} 1500 4540 0 0 0.2 0.2 {}
T {OTA: vrep against filtered vctrl, rail-to-rail input, drives vbp} 0 4800 0 0 0.4 0.4 {}
C {nfet.sym} 200 4920 0 0 {name=NOT1 model=nmos_lvt nfin=39}
C {lab_pin.sym} 220 4890 0 0 {name=l243 lab=ntail}
C {lab_pin.sym} 180 4920 0 0 {name=l244 lab=ib}
C {lab_pin.sym} 220 4950 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 220 4920 0 0 {name=l246 lab=vss}
T {39 fin: 12 uA tail for the NMOS pair, slews vbp at start-up} 240 4960 0 0 0.2 0.2 {}
C {nfet.sym} 620 4920 0 0 {name=NOA1 model=nmos_lvt nfin=60}
C {lab_pin.sym} 640 4890 0 0 {name=l247 lab=mirror}
C {lab_pin.sym} 600 4920 0 0 {name=l248 lab=vrep}
C {lab_pin.sym} 640 4950 0 0 {name=l249 lab=ntail}
C {lab_pin.sym} 640 4920 0 0 {name=l250 lab=vss}
T {60 fin: 0.1 uA a fin, covers the upper vctrl range} 660 4960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4920 0 0 {name=NOA2 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1060 4890 0 0 {name=l251 lab=vbp}
C {lab_pin.sym} 1020 4920 0 0 {name=l252 lab=vflt}
C {lab_pin.sym} 1060 4950 0 0 {name=l253 lab=ntail}
C {lab_pin.sym} 1060 4920 0 0 {name=l254 lab=vss}
T {60 fin: matched half} 1080 4960 0 0 0.2 0.2 {}
C {pfet.sym} 1460 4920 0 0 {name=NOL1 model=pmos_lvt nfin=30}
C {lab_pin.sym} 1480 4890 0 0 {name=l255 lab=mirror}
C {lab_pin.sym} 1440 4920 0 0 {name=l256 lab=mirror}
C {lab_pin.sym} 1480 4950 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1480 4920 0 0 {name=l258 lab=vdd}
T {30 fin: 0.4 uA a fin, so vbp rests where the up legs need it} 1500 4960 0 0 0.2 0.2 {}
C {pfet.sym} 1880 4920 0 0 {name=NOL2 model=pmos_lvt nfin=30}
C {lab_pin.sym} 1900 4890 0 0 {name=l259 lab=vbp}
C {lab_pin.sym} 1860 4920 0 0 {name=l260 lab=mirror}
C {lab_pin.sym} 1900 4950 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1900 4920 0 0 {name=l262 lab=vdd}
T {30 fin: mirror output} 1920 4960 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4920 0 0 {name=NOB1 model=nmos_lvt nfin=39}
C {lab_pin.sym} 2320 4890 0 0 {name=l263 lab=pbias}
C {lab_pin.sym} 2280 4920 0 0 {name=l264 lab=ib}
C {lab_pin.sym} 2320 4950 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2320 4920 0 0 {name=l266 lab=vss}
T {39 fin: 12 uA for the PMOS tail bias} 2340 4960 0 0 0.2 0.2 {}
C {pfet.sym} 200 5220 0 0 {name=NOB2 model=pmos_lvt nfin=30}
C {lab_pin.sym} 220 5190 0 0 {name=l267 lab=pbias}
C {lab_pin.sym} 180 5220 0 0 {name=l268 lab=pbias}
C {lab_pin.sym} 220 5250 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 220 5220 0 0 {name=l270 lab=vdd}
T {30 fin: PMOS tail bias diode} 240 5260 0 0 0.2 0.2 {}
C {pfet.sym} 620 5220 0 0 {name=NOT2 model=pmos_lvt nfin=30}
C {lab_pin.sym} 640 5190 0 0 {name=l271 lab=ptail}
C {lab_pin.sym} 600 5220 0 0 {name=l272 lab=pbias}
C {lab_pin.sym} 640 5250 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 640 5220 0 0 {name=l274 lab=vdd}
T {30 fin: 12 uA tail for the PMOS pair} 660 5260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 5220 0 0 {name=NOP1 model=pmos_lvt nfin=60}
C {lab_pin.sym} 1060 5190 0 0 {name=l275 lab=fold1}
C {lab_pin.sym} 1020 5220 0 0 {name=l276 lab=vflt}
C {lab_pin.sym} 1060 5250 0 0 {name=l277 lab=ptail}
C {lab_pin.sym} 1060 5220 0 0 {name=l278 lab=vdd}
T {60 fin: 0.1 uA a fin, covers the lower vctrl range} 1080 5260 0 0 0.2 0.2 {}
C {pfet.sym} 1460 5220 0 0 {name=NOP2 model=pmos_lvt nfin=60}
C {lab_pin.sym} 1480 5190 0 0 {name=l279 lab=fold2}
C {lab_pin.sym} 1440 5220 0 0 {name=l280 lab=vrep}
C {lab_pin.sym} 1480 5250 0 0 {name=l281 lab=ptail}
C {lab_pin.sym} 1480 5220 0 0 {name=l282 lab=vdd}
T {60 fin: matched half} 1500 5260 0 0 0.2 0.2 {}
C {nfet.sym} 1880 5220 0 0 {name=NOF1 model=nmos_lvt nfin=15}
C {lab_pin.sym} 1900 5190 0 0 {name=l283 lab=fold1}
C {lab_pin.sym} 1860 5220 0 0 {name=l284 lab=fold1}
C {lab_pin.sym} 1900 5250 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1900 5220 0 0 {name=l286 lab=vss}
T {15 fin: folds the PMOS pair current} 1920 5260 0 0 0.2 0.2 {}
C {nfet.sym} 2300 5220 0 0 {name=NOF2 model=nmos_lvt nfin=15}
C {lab_pin.sym} 2320 5190 0 0 {name=l287 lab=fold2}
C {lab_pin.sym} 2280 5220 0 0 {name=l288 lab=fold2}
C {lab_pin.sym} 2320 5250 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 2320 5220 0 0 {name=l290 lab=vss}
T {15 fin: folds the PMOS pair current} 2340 5260 0 0 0.2 0.2 {}
C {nfet.sym} 200 5520 0 0 {name=NOF3 model=nmos_lvt nfin=15}
C {lab_pin.sym} 220 5490 0 0 {name=l291 lab=mirror}
C {lab_pin.sym} 180 5520 0 0 {name=l292 lab=fold1}
C {lab_pin.sym} 220 5550 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 220 5520 0 0 {name=l294 lab=vss}
T {15 fin: adds into the mirror diode} 240 5560 0 0 0.2 0.2 {}
C {nfet.sym} 620 5520 0 0 {name=NOF4 model=nmos_lvt nfin=15}
C {lab_pin.sym} 640 5490 0 0 {name=l295 lab=vbp}
C {lab_pin.sym} 600 5520 0 0 {name=l296 lab=fold2}
C {lab_pin.sym} 640 5550 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 640 5520 0 0 {name=l298 lab=vss}
T {15 fin: adds into the output} 660 5560 0 0 0.2 0.2 {}
C {res.sym} 1040 5520 0 0 {name=RZ value=5k}
C {lab_pin.sym} 1040 5490 0 0 {name=l299 lab=vbp}
C {lab_pin.sym} 1040 5550 0 0 {name=l300 lab=comp}
T {5 kohm: zero that gives the replica loop its phase margin} 1080 5560 0 0 0.2 0.2 {}
C {cap.sym} 1460 5520 0 0 {name=CC value=667f}
C {lab_pin.sym} 1460 5490 0 0 {name=l301 lab=comp}
C {lab_pin.sym} 1460 5550 0 0 {name=l302 lab=vdd}
T {667 fF: dominant pole referred to vdd, small so the tails slew vbp within 10 ns} 1500 5560 0 0 0.2 0.2 {}
T {control logic: park and rc} 0 5820 0 0 0.4 0.4 {}
C {pfet.sym} 200 5940 0 0 {name=NIPARKBP model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 5910 0 0 {name=l303 lab=parkb}
C {lab_pin.sym} 180 5940 0 0 {name=l304 lab=park}
C {lab_pin.sym} 220 5970 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 220 5940 0 0 {name=l306 lab=vdd}
T {1 fin: logic} 240 5980 0 0 0.2 0.2 {}
C {nfet.sym} 620 5940 0 0 {name=NIPARKBN model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 5910 0 0 {name=l307 lab=parkb}
C {lab_pin.sym} 600 5940 0 0 {name=l308 lab=park}
C {lab_pin.sym} 640 5970 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 640 5940 0 0 {name=l310 lab=vss}
T {1 fin: logic} 660 5980 0 0 0.2 0.2 {}
C {pfet.sym} 1040 5940 0 0 {name=NIRC0_BP model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 5910 0 0 {name=l311 lab=rc0_b}
C {lab_pin.sym} 1020 5940 0 0 {name=l312 lab=rc0}
C {lab_pin.sym} 1060 5970 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1060 5940 0 0 {name=l314 lab=vdd}
T {1 fin: logic} 1080 5980 0 0 0.2 0.2 {}
C {nfet.sym} 1460 5940 0 0 {name=NIRC0_BN model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 5910 0 0 {name=l315 lab=rc0_b}
C {lab_pin.sym} 1440 5940 0 0 {name=l316 lab=rc0}
C {lab_pin.sym} 1480 5970 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1480 5940 0 0 {name=l318 lab=vss}
T {1 fin: logic} 1500 5980 0 0 0.2 0.2 {}
C {pfet.sym} 1880 5940 0 0 {name=NIRC1_BP model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 5910 0 0 {name=l319 lab=rc1_b}
C {lab_pin.sym} 1860 5940 0 0 {name=l320 lab=rc1}
C {lab_pin.sym} 1900 5970 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 1900 5940 0 0 {name=l322 lab=vdd}
T {1 fin: logic} 1920 5980 0 0 0.2 0.2 {}
C {nfet.sym} 2300 5940 0 0 {name=NIRC1_BN model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 5910 0 0 {name=l323 lab=rc1_b}
C {lab_pin.sym} 2280 5940 0 0 {name=l324 lab=rc1}
C {lab_pin.sym} 2320 5970 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 2320 5940 0 0 {name=l326 lab=vss}
T {1 fin: logic} 2340 5980 0 0 0.2 0.2 {}
C {pfet.sym} 200 6240 0 0 {name=NIRC2_BP model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 6210 0 0 {name=l327 lab=rc2_b}
C {lab_pin.sym} 180 6240 0 0 {name=l328 lab=rc2}
C {lab_pin.sym} 220 6270 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 220 6240 0 0 {name=l330 lab=vdd}
T {1 fin: logic} 240 6280 0 0 0.2 0.2 {}
C {nfet.sym} 620 6240 0 0 {name=NIRC2_BN model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 6210 0 0 {name=l331 lab=rc2_b}
C {lab_pin.sym} 600 6240 0 0 {name=l332 lab=rc2}
C {lab_pin.sym} 640 6270 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 640 6240 0 0 {name=l334 lab=vss}
T {1 fin: logic} 660 6280 0 0 0.2 0.2 {}
C {pfet.sym} 1040 6240 0 0 {name=NIRC3_BP model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 6210 0 0 {name=l335 lab=rc3_b}
C {lab_pin.sym} 1020 6240 0 0 {name=l336 lab=rc3}
C {lab_pin.sym} 1060 6270 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1060 6240 0 0 {name=l338 lab=vdd}
T {1 fin: logic} 1080 6280 0 0 0.2 0.2 {}
C {nfet.sym} 1460 6240 0 0 {name=NIRC3_BN model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 6210 0 0 {name=l339 lab=rc3_b}
C {lab_pin.sym} 1440 6240 0 0 {name=l340 lab=rc3}
C {lab_pin.sym} 1480 6270 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1480 6240 0 0 {name=l342 lab=vss}
T {1 fin: logic} 1500 6280 0 0 0.2 0.2 {}
C {pfet.sym} 1880 6240 0 0 {name=NIRC23P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1900 6210 0 0 {name=l343 lab=rc23}
C {lab_pin.sym} 1860 6240 0 0 {name=l344 lab=rc23_b}
C {lab_pin.sym} 1900 6270 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1900 6240 0 0 {name=l346 lab=vdd}
T {1 fin: logic} 1920 6280 0 0 0.2 0.2 {}
C {nfet.sym} 2300 6240 0 0 {name=NIRC23N model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 6210 0 0 {name=l347 lab=rc23}
C {lab_pin.sym} 2280 6240 0 0 {name=l348 lab=rc23_b}
C {lab_pin.sym} 2320 6270 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 2320 6240 0 0 {name=l350 lab=vss}
T {1 fin: logic} 2340 6280 0 0 0.2 0.2 {}
C {pfet.sym} 200 6540 0 0 {name=NLA model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 6510 0 0 {name=l351 lab=rc23_b}
C {lab_pin.sym} 180 6540 0 0 {name=l352 lab=rc2}
C {lab_pin.sym} 220 6570 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 220 6540 0 0 {name=l354 lab=vdd}
T {1 fin: NAND(rc2, rc3)} 240 6580 0 0 0.2 0.2 {}
C {pfet.sym} 620 6540 0 0 {name=NLB model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 6510 0 0 {name=l355 lab=rc23_b}
C {lab_pin.sym} 600 6540 0 0 {name=l356 lab=rc3}
C {lab_pin.sym} 640 6570 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 640 6540 0 0 {name=l358 lab=vdd}
T {1 fin: NAND(rc2, rc3)} 660 6580 0 0 0.2 0.2 {}
C {nfet.sym} 1040 6540 0 0 {name=NLC model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 6510 0 0 {name=l359 lab=rc23_b}
C {lab_pin.sym} 1020 6540 0 0 {name=l360 lab=rc2}
C {lab_pin.sym} 1060 6570 0 0 {name=l361 lab=rcs}
C {lab_pin.sym} 1060 6540 0 0 {name=l362 lab=vss}
T {1 fin: NAND stack} 1080 6580 0 0 0.2 0.2 {}
C {nfet.sym} 1460 6540 0 0 {name=NLD model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 6510 0 0 {name=l363 lab=rcs}
C {lab_pin.sym} 1440 6540 0 0 {name=l364 lab=rc3}
C {lab_pin.sym} 1480 6570 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1480 6540 0 0 {name=l366 lab=vss}
T {1 fin: NAND stack} 1500 6580 0 0 0.2 0.2 {}
T {start-up: charges comp only while it is far below its operating point} 0 6840 0 0 0.4 0.4 {}
C {pfet.sym} 200 6960 0 0 {name=NST1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 6930 0 0 {name=l418 lab=wake}
C {lab_pin.sym} 180 6960 0 0 {name=l419 lab=comp}
C {lab_pin.sym} 220 6990 0 0 {name=l420 lab=vdd}
C {lab_pin.sym} 220 6960 0 0 {name=l421 lab=vdd}
T {1 fin: up-leg replica, senses comp} 240 7000 0 0 0.2 0.2 {}
C {nfet.sym} 620 6960 0 0 {name=NST2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 640 6930 0 0 {name=l422 lab=wake}
C {lab_pin.sym} 600 6960 0 0 {name=l423 lab=ib}
C {lab_pin.sym} 640 6990 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 640 6960 0 0 {name=l425 lab=vss}
T {4 fin: four times the leg density, holds wake low at the operating point} 660 7000 0 0 0.2 0.2 {}
C {nfet.sym} 1040 6960 0 0 {name=NST3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 6930 0 0 {name=l426 lab=wake}
C {lab_pin.sym} 1020 6960 0 0 {name=l427 lab=wake}
C {lab_pin.sym} 1060 6990 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 1060 6960 0 0 {name=l429 lab=vss}
T {1 fin: takes the excess while comp is far low} 1080 7000 0 0 0.2 0.2 {}
C {nfet.sym} 1460 6960 0 0 {name=NST4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 6930 0 0 {name=l430 lab=wakep}
C {lab_pin.sym} 1440 6960 0 0 {name=l431 lab=wake}
C {lab_pin.sym} 1480 6990 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 1480 6960 0 0 {name=l433 lab=vss}
T {2 fin: mirror gain 2} 1500 7000 0 0 0.2 0.2 {}
C {pfet.sym} 1880 6960 0 0 {name=NST5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1900 6930 0 0 {name=l434 lab=wakep}
C {lab_pin.sym} 1860 6960 0 0 {name=l435 lab=wakep}
C {lab_pin.sym} 1900 6990 0 0 {name=l436 lab=vdd}
C {lab_pin.sym} 1900 6960 0 0 {name=l437 lab=vdd}
T {2 fin: mirror diode} 1920 7000 0 0 0.2 0.2 {}
C {pfet.sym} 2300 6960 0 0 {name=NST6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2320 6930 0 0 {name=l438 lab=comp}
C {lab_pin.sym} 2280 6960 0 0 {name=l439 lab=wakep}
C {lab_pin.sym} 2320 6990 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 2320 6960 0 0 {name=l441 lab=vdd}
T {4 fin: charges CC, leakage only once comp is near its level} 2340 7000 0 0 0.2 0.2 {}
T {dump buffer: unity follower, holds vdump at the filtered vctrl} 0 7260 0 0 0.4 0.4 {}
C {nfet.sym} 200 7380 0 0 {name=NDBT1 model=nmos_lvt nfin=78}
C {lab_pin.sym} 220 7350 0 0 {name=l452 lab=dbnt}
C {lab_pin.sym} 180 7380 0 0 {name=l453 lab=ib}
C {lab_pin.sym} 220 7410 0 0 {name=l454 lab=vss}
C {lab_pin.sym} 220 7380 0 0 {name=l455 lab=vss}
T {78 fin: 24 uA tail, gm near 0.8 mS so vdump recovers within a period} 240 7420 0 0 0.2 0.2 {}
C {nfet.sym} 620 7380 0 0 {name=NDBA1 model=nmos_lvt nfin=120}
C {lab_pin.sym} 640 7350 0 0 {name=l456 lab=dbmir}
C {lab_pin.sym} 600 7380 0 0 {name=l457 lab=vflt}
C {lab_pin.sym} 640 7410 0 0 {name=l458 lab=dbnt}
C {lab_pin.sym} 640 7380 0 0 {name=l459 lab=vss}
T {120 fin: 0.1 uA a fin, covers the upper vctrl range} 660 7420 0 0 0.2 0.2 {}
C {nfet.sym} 1040 7380 0 0 {name=NDBA2 model=nmos_lvt nfin=120}
C {lab_pin.sym} 1060 7350 0 0 {name=l460 lab=vdump}
C {lab_pin.sym} 1020 7380 0 0 {name=l461 lab=vdump}
C {lab_pin.sym} 1060 7410 0 0 {name=l462 lab=dbnt}
C {lab_pin.sym} 1060 7380 0 0 {name=l463 lab=vss}
T {120 fin: matched half, output fed back} 1080 7420 0 0 0.2 0.2 {}
C {pfet.sym} 1460 7380 0 0 {name=NDBL1 model=pmos_lvt nfin=60}
C {lab_pin.sym} 1480 7350 0 0 {name=l464 lab=dbmir}
C {lab_pin.sym} 1440 7380 0 0 {name=l465 lab=dbmir}
C {lab_pin.sym} 1480 7410 0 0 {name=l466 lab=dbl1}
C {lab_pin.sym} 1480 7380 0 0 {name=l467 lab=vdd}
T {60 fin: 0.4 uA a fin, stacked on NDBL1S to double its output resistance} 1500 7420 0 0 0.2 0.2 {}
C {pfet.sym} 1880 7380 0 0 {name=NDBL2 model=pmos_lvt nfin=60}
C {lab_pin.sym} 1900 7350 0 0 {name=l468 lab=vdump}
C {lab_pin.sym} 1860 7380 0 0 {name=l469 lab=dbmir}
C {lab_pin.sym} 1900 7410 0 0 {name=l470 lab=dbl2}
C {lab_pin.sym} 1900 7380 0 0 {name=l471 lab=vdd}
T {60 fin: mirror output, stacked on NDBL2S} 1920 7420 0 0 0.2 0.2 {}
C {pfet.sym} 2300 7380 0 0 {name=NDBT2 model=pmos_lvt nfin=60}
C {lab_pin.sym} 2320 7350 0 0 {name=l472 lab=dbpt}
C {lab_pin.sym} 2280 7380 0 0 {name=l473 lab=pbias}
C {lab_pin.sym} 2320 7410 0 0 {name=l474 lab=vdd}
C {lab_pin.sym} 2320 7380 0 0 {name=l475 lab=vdd}
T {60 fin: 24 uA tail from the OTA's PMOS bias} 2340 7420 0 0 0.2 0.2 {}
C {pfet.sym} 200 7680 0 0 {name=NDBP1 model=pmos_lvt nfin=120}
C {lab_pin.sym} 220 7650 0 0 {name=l476 lab=dbf1}
C {lab_pin.sym} 180 7680 0 0 {name=l477 lab=vdump}
C {lab_pin.sym} 220 7710 0 0 {name=l478 lab=dbpt}
C {lab_pin.sym} 220 7680 0 0 {name=l479 lab=vdd}
T {120 fin: 0.1 uA a fin, covers the lower vctrl range} 240 7720 0 0 0.2 0.2 {}
C {pfet.sym} 620 7680 0 0 {name=NDBP2 model=pmos_lvt nfin=120}
C {lab_pin.sym} 640 7650 0 0 {name=l480 lab=dbf2}
C {lab_pin.sym} 600 7680 0 0 {name=l481 lab=vflt}
C {lab_pin.sym} 640 7710 0 0 {name=l482 lab=dbpt}
C {lab_pin.sym} 640 7680 0 0 {name=l483 lab=vdd}
T {120 fin: matched half} 660 7720 0 0 0.2 0.2 {}
C {nfet.sym} 1040 7680 0 0 {name=NDBF1 model=nmos_lvt nfin=30}
C {lab_pin.sym} 1060 7650 0 0 {name=l484 lab=dbf1}
C {lab_pin.sym} 1020 7680 0 0 {name=l485 lab=dbf1}
C {lab_pin.sym} 1060 7710 0 0 {name=l486 lab=dbs1}
C {lab_pin.sym} 1060 7680 0 0 {name=l487 lab=vss}
T {30 fin: folds the PMOS pair current, stacked for twice the output resistance} 1080 7720 0 0 0.2 0.2 {}
C {nfet.sym} 1460 7680 0 0 {name=NDBF2 model=nmos_lvt nfin=30}
C {lab_pin.sym} 1480 7650 0 0 {name=l488 lab=dbf2}
C {lab_pin.sym} 1440 7680 0 0 {name=l489 lab=dbf2}
C {lab_pin.sym} 1480 7710 0 0 {name=l490 lab=dbs2}
C {lab_pin.sym} 1480 7680 0 0 {name=l491 lab=vss}
T {30 fin: folds the PMOS pair current} 1500 7720 0 0 0.2 0.2 {}
C {nfet.sym} 1880 7680 0 0 {name=NDBF3 model=nmos_lvt nfin=30}
C {lab_pin.sym} 1900 7650 0 0 {name=l492 lab=dbmir}
C {lab_pin.sym} 1860 7680 0 0 {name=l493 lab=dbf1}
C {lab_pin.sym} 1900 7710 0 0 {name=l494 lab=dbs3}
C {lab_pin.sym} 1900 7680 0 0 {name=l495 lab=vss}
T {30 fin: adds into the mirror diode} 1920 7720 0 0 0.2 0.2 {}
C {nfet.sym} 2300 7680 0 0 {name=NDBF4 model=nmos_lvt nfin=30}
C {lab_pin.sym} 2320 7650 0 0 {name=l496 lab=vdump}
C {lab_pin.sym} 2280 7680 0 0 {name=l497 lab=dbf2}
C {lab_pin.sym} 2320 7710 0 0 {name=l498 lab=dbs4}
C {lab_pin.sym} 2320 7680 0 0 {name=l499 lab=vss}
T {30 fin: adds into the output} 2340 7720 0 0 0.2 0.2 {}
C {res.sym} 200 7980 0 0 {name=RF value=20k}
C {lab_pin.sym} 200 7950 0 0 {name=l500 lab=vctrl}
C {lab_pin.sym} 200 8010 0 0 {name=l501 lab=vflt}
T {20 kohm: with CF 2 ns, so the OTA and buffer do not chase vctrl's ripple within a pulse} 240 8020 0 0 0.2 0.2 {}
C {cap.sym} 620 7980 0 0 {name=CF value=100f}
C {lab_pin.sym} 620 7950 0 0 {name=l502 lab=vflt}
C {lab_pin.sym} 620 8010 0 0 {name=l503 lab=vss}
T {100 fF: filter capacitor} 660 8020 0 0 0.2 0.2 {}
C {pfet.sym} 200 8280 0 0 {name=NDBL1S model=pmos_lvt nfin=60}
C {lab_pin.sym} 220 8250 0 0 {name=l504 lab=dbl1}
C {lab_pin.sym} 180 8280 0 0 {name=l505 lab=dbmir}
C {lab_pin.sym} 220 8310 0 0 {name=l506 lab=vdd}
C {lab_pin.sym} 220 8280 0 0 {name=l507 lab=vdd}
T {60 fin: lower half of the diode stack} 240 8320 0 0 0.2 0.2 {}
C {pfet.sym} 620 8280 0 0 {name=NDBL2S model=pmos_lvt nfin=60}
C {lab_pin.sym} 640 8250 0 0 {name=l508 lab=dbl2}
C {lab_pin.sym} 600 8280 0 0 {name=l509 lab=dbmir}
C {lab_pin.sym} 640 8310 0 0 {name=l510 lab=vdd}
C {lab_pin.sym} 640 8280 0 0 {name=l511 lab=vdd}
T {60 fin: lower half of the output stack} 660 8320 0 0 0.2 0.2 {}
C {nfet.sym} 1040 8280 0 0 {name=NDBF1S model=nmos_lvt nfin=30}
C {lab_pin.sym} 1060 8250 0 0 {name=l512 lab=dbs1}
C {lab_pin.sym} 1020 8280 0 0 {name=l513 lab=dbf1}
C {lab_pin.sym} 1060 8310 0 0 {name=l514 lab=vss}
C {lab_pin.sym} 1060 8280 0 0 {name=l515 lab=vss}
T {30 fin: lower half of the fold diode} 1080 8320 0 0 0.2 0.2 {}
C {nfet.sym} 1460 8280 0 0 {name=NDBF2S model=nmos_lvt nfin=30}
C {lab_pin.sym} 1480 8250 0 0 {name=l516 lab=dbs2}
C {lab_pin.sym} 1440 8280 0 0 {name=l517 lab=dbf2}
C {lab_pin.sym} 1480 8310 0 0 {name=l518 lab=vss}
C {lab_pin.sym} 1480 8280 0 0 {name=l519 lab=vss}
T {30 fin: lower half of the fold diode} 1500 8320 0 0 0.2 0.2 {}
C {nfet.sym} 1880 8280 0 0 {name=NDBF3S model=nmos_lvt nfin=30}
C {lab_pin.sym} 1900 8250 0 0 {name=l520 lab=dbs3}
C {lab_pin.sym} 1860 8280 0 0 {name=l521 lab=dbf1}
C {lab_pin.sym} 1900 8310 0 0 {name=l522 lab=vss}
C {lab_pin.sym} 1900 8280 0 0 {name=l523 lab=vss}
T {30 fin: lower half of the fold output} 1920 8320 0 0 0.2 0.2 {}
C {nfet.sym} 2300 8280 0 0 {name=NDBF4S model=nmos_lvt nfin=30}
C {lab_pin.sym} 2320 8250 0 0 {name=l524 lab=dbs4}
C {lab_pin.sym} 2280 8280 0 0 {name=l525 lab=dbf2}
C {lab_pin.sym} 2320 8310 0 0 {name=l526 lab=vss}
C {lab_pin.sym} 2320 8280 0 0 {name=l527 lab=vss}
T {30 fin: lower half of the fold output} 2340 8320 0 0 0.2 0.2 {}
