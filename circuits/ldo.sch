v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib}
C {opin.sym} -400 240 0 0 {name=p7 lab=vreg}
C {nfet.sym} 0 0 0 0 {name=NB0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fin: 10 uA diode} 40 -10 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=NB1 model=nmos_lvt nfin=33}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {33 fin: 165 uA tail, pass gate slew} 240 -10 0 0 0.15 0.15 {}
C {wire.sym} 300 0 0 0 {name=CW1}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=tail}
C {nfet.sym} 0 -200 0 0 {name=NA1 model=nmos_lvt nfin=33}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=dio}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=vfb}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l13 lab=vss}
T {33 fin pair at vb, 83 uA each} 40 -210 0 0 0.15 0.15 {}
C {nfet.sym} 200 -200 0 0 {name=NA2 model=nmos_lvt nfin=33}
C {lab_pin.sym} 220 -230 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 220 -170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l17 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=NL1 model=pmos_lvt nfin=33}
C {lab_pin.sym} 20 -430 0 0 {name=l18 lab=dio}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=dio}
C {lab_pin.sym} 20 -370 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l21 lab=vdd}
T {33 fin mirror load} 40 -410 0 0 0.15 0.15 {}
C {pfet.sym} 200 -400 0 0 {name=NL2 model=pmos_lvt nfin=33}
C {lab_pin.sym} 220 -430 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 180 -400 0 0 {name=l23 lab=dio}
C {lab_pin.sym} 220 -370 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l25 lab=vdd}
C {wire.sym} 100 -300 0 0 {name=CW2}
C {lab_pin.sym} 100 -300 0 0 {name=l26 lab=dio}
C {wire.sym} 300 -300 0 0 {name=CW3}
C {lab_pin.sym} 300 -300 0 0 {name=l27 lab=pg}
C {pfet.sym} 500 -400 0 0 {name=NPASS model=pmos_lvt nfin=3300}
C {lab_pin.sym} 520 -430 0 0 {name=l28 lab=vreg}
C {lab_pin.sym} 480 -400 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 520 -370 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 520 -400 0 0 {name=l31 lab=vdd}
T {3300 fin pass: 15 mA at ff_hot with 0.18 V across} 540 -410 0 0 0.15 0.15 {}
C {cap.sym} 700 -300 0 0 {name=CDEC value=1.67n}
C {lab_pin.sym} 700 -330 0 0 {name=l32 lab=vreg}
C {lab_pin.sym} 700 -270 0 0 {name=l33 lab=vss}
T {1.67n: dominant pole, 200 MHz closed loop, 2 dB peak} 740 -310 0 0 0.15 0.15 {}
C {wire.sym} 800 -300 0 0 {name=CW4}
C {lab_pin.sym} 800 -300 0 0 {name=l34 lab=vreg}
C {res.sym} 1000 -300 0 0 {name=R1 value=6k}
C {lab_pin.sym} 1000 -330 0 0 {name=l35 lab=vreg}
C {lab_pin.sym} 1000 -270 0 0 {name=l36 lab=vfb}
T {6k: vreg = vb + 0.37 (vctrl - vdd/2)} 1040 -310 0 0 0.15 0.15 {}
C {wire.sym} 1100 -300 0 0 {name=CW5}
C {lab_pin.sym} 1100 -300 0 0 {name=l37 lab=vfb}
C {nfet.sym} 1000 -100 0 0 {name=NGN model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 -130 0 0 {name=l38 lab=vfb}
C {lab_pin.sym} 980 -100 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1020 -70 0 0 {name=l40 lab=sn}
C {lab_pin.sym} 1020 -100 0 0 {name=l41 lab=vss}
T {4 fin: NMOS half, upper window} 1040 -110 0 0 0.15 0.15 {}
C {res.sym} 1020 100 0 0 {name=RN value=20k}
C {lab_pin.sym} 1020 70 0 0 {name=l42 lab=sn}
C {lab_pin.sym} 1020 130 0 0 {name=l43 lab=vss}
T {20k: degeneration sets gm} 1060 90 0 0 0.15 0.15 {}
C {wire.sym} 1100 0 0 0 {name=CW6}
C {lab_pin.sym} 1100 0 0 0 {name=l44 lab=sn}
C {pfet.sym} 1300 -100 0 0 {name=NGP model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 -130 0 0 {name=l45 lab=vfb}
C {lab_pin.sym} 1280 -100 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 1320 -70 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 1320 -100 0 0 {name=l48 lab=vdd}
T {4 fin: PMOS half, lower window} 1340 -110 0 0 0.15 0.15 {}
C {res.sym} 1320 -230 0 0 {name=RP value=20k}
C {lab_pin.sym} 1320 -260 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1320 -200 0 0 {name=l50 lab=sp}
C {wire.sym} 1400 0 0 0 {name=CW7}
C {lab_pin.sym} 1400 0 0 0 {name=l51 lab=sp}
T {vmid is not used: the gm cell balances at vdd/2 by itself} 0 300 0 0 0.2 0.2 {}
T {ldo.sch    PMOS-pass regulator for the ring} -400 -600 0 0 0.4 0.4 {}
