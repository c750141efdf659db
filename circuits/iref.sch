v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_cp}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_ldo}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_pre}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_mpm}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_mpr}
C {opin.sym} -400 280 0 0 {name=p8 lab=vmid}
C {opin.sym} -400 320 0 0 {name=p9 lab=vb}
C {res.sym} 0 -300 0 0 {name=RTOP value=10.85k}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vset}
T {10.85k: vset = 0.69 vdd} 40 -310 0 0 0.15 0.15 {}
C {res.sym} 0 -200 0 0 {name=RMID value=6.65k}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=vset}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=vmid}
C {res.sym} 0 -100 0 0 {name=RBOT value=17.5k}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=vmid}
C {lab_pin.sym} 0 -70 0 0 {name=l6 lab=vss}
T {string 35 k: 20 uA} 40 -110 0 0 0.15 0.15 {}
C {wire.sym} 100 -250 0 0 {name=CW1}
C {lab_pin.sym} 100 -250 0 0 {name=l7 lab=vset}
C {wire.sym} 100 -150 0 0 {name=CW2}
C {lab_pin.sym} 100 -150 0 0 {name=l8 lab=vmid}
C {nfet.sym} 300 0 0 0 {name=NA1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=dio}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {4 fin pair} 340 -10 0 0 0.15 0.15 {}
C {nfet.sym} 500 0 0 0 {name=NA2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=vset}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=vss}
C {res.sym} 420 130 0 0 {name=RTAIL value=10k}
C {lab_pin.sym} 420 100 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 420 160 0 0 {name=l18 lab=vss}
T {10k tail: 20 uA, starts without help} 460 120 0 0 0.15 0.15 {}
C {wire.sym} 600 100 0 0 {name=CW3}
C {lab_pin.sym} 600 100 0 0 {name=l19 lab=tail}
C {pfet.sym} 300 -200 0 0 {name=NL1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 320 -230 0 0 {name=l20 lab=dio}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=dio}
C {lab_pin.sym} 320 -170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l23 lab=vdd}
T {4 fin load} 340 -210 0 0 0.15 0.15 {}
C {pfet.sym} 500 -200 0 0 {name=NL2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 520 -230 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 480 -200 0 0 {name=l25 lab=dio}
C {lab_pin.sym} 520 -170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 520 -200 0 0 {name=l27 lab=vdd}
C {wire.sym} 400 -100 0 0 {name=CW4}
C {lab_pin.sym} 400 -100 0 0 {name=l28 lab=dio}
C {wire.sym} 600 -100 0 0 {name=CW5}
C {lab_pin.sym} 600 -100 0 0 {name=l29 lab=pbias}
C {cap.sym} 700 -150 0 0 {name=CC value=0.25p}
C {lab_pin.sym} 700 -180 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 700 -120 0 0 {name=l31 lab=pbias}
T {0.25p: dominant pole on pbias, 6 ns start at tt} 740 -160 0 0 0.15 0.15 {}
C {pfet.sym} 900 -200 0 0 {name=NM0 model=pmos_lvt nfin=4}
C {lab_pin.sym} 920 -230 0 0 {name=l32 lab=vr}
C {lab_pin.sym} 880 -200 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 920 -170 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l35 lab=vdd}
T {4 fin, 10 uA into rref} 940 -210 0 0 0.15 0.15 {}
C {res.sym} 920 -100 0 0 {name=RREF value=53k}
C {lab_pin.sym} 920 -130 0 0 {name=l36 lab=vr}
C {lab_pin.sym} 920 -70 0 0 {name=l37 lab=vss}
T {53k: 10 uA at the outputs, whose Vds runs them 10 % high} 960 -110 0 0 0.15 0.15 {}
C {wire.sym} 1000 -100 0 0 {name=CW6}
C {lab_pin.sym} 1000 -100 0 0 {name=l38 lab=vr}
C {pfet.sym} 1200 -200 0 0 {name=NO1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 -230 0 0 {name=l39 lab=ib_cp}
C {lab_pin.sym} 1180 -200 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 1220 -170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l42 lab=vdd}
T {4 fin: 1:1 copy} 1240 -210 0 0 0.15 0.15 {}
C {wire.sym} 1300 -100 0 0 {name=CW7}
C {lab_pin.sym} 1300 -100 0 0 {name=l43 lab=ib_cp}
C {pfet.sym} 1400 -200 0 0 {name=NO2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 -230 0 0 {name=l44 lab=ib_ldo}
C {lab_pin.sym} 1380 -200 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 1420 -170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l47 lab=vdd}
C {wire.sym} 1500 -100 0 0 {name=CW8}
C {lab_pin.sym} 1500 -100 0 0 {name=l48 lab=ib_ldo}
C {pfet.sym} 1600 -200 0 0 {name=NO3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 -230 0 0 {name=l49 lab=ib_pre}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1620 -170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l52 lab=vdd}
C {wire.sym} 1700 -100 0 0 {name=CW9}
C {lab_pin.sym} 1700 -100 0 0 {name=l53 lab=ib_pre}
C {pfet.sym} 1800 -200 0 0 {name=NO4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 -230 0 0 {name=l54 lab=ib_mpm}
C {lab_pin.sym} 1780 -200 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1820 -170 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 -200 0 0 {name=l57 lab=vdd}
C {wire.sym} 1900 -100 0 0 {name=CW10}
C {lab_pin.sym} 1900 -100 0 0 {name=l58 lab=ib_mpm}
C {pfet.sym} 2000 -200 0 0 {name=NO5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 -230 0 0 {name=l59 lab=ib_mpr}
C {lab_pin.sym} 1980 -200 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 2020 -170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l62 lab=vdd}
C {wire.sym} 2100 -100 0 0 {name=CW11}
C {lab_pin.sym} 2100 -100 0 0 {name=l63 lab=ib_mpr}
T {iref.sch    resistor-defined bias currents, vmid and vb} -400 -600 0 0 0.4 0.4 {}
C {pfet.sym} 2300 -200 0 0 {name=NO6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2320 -230 0 0 {name=l64 lab=vb}
C {lab_pin.sym} 2280 -200 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 2320 -170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2320 -200 0 0 {name=l67 lab=vdd}
T {4 fin: 10 uA into the vb leg} 2340 -210 0 0 0.15 0.15 {}
C {res.sym} 2320 -100 0 0 {name=RVB value=16.5k}
C {lab_pin.sym} 2320 -130 0 0 {name=l68 lab=vb}
C {lab_pin.sym} 2320 -70 0 0 {name=l69 lab=vbd}
T {16.5k: vb = 0.48 V at tt} 2360 -110 0 0 0.15 0.15 {}
C {nfet.sym} 2300 30 0 0 {name=NVB model=nmos_lvt nfin=2}
C {lab_pin.sym} 2320 0 0 0 {name=l70 lab=vbd}
C {lab_pin.sym} 2280 30 0 0 {name=l71 lab=vbd}
C {lab_pin.sym} 2320 60 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2320 30 0 0 {name=l73 lab=vss}
T {2 fin diode: vb follows the NMOS threshold, so vreg - Vt holds over corners} 2340 20 0 0 0.15 0.15 {}
C {wire.sym} 2400 -150 0 0 {name=CW12}
C {lab_pin.sym} 2400 -150 0 0 {name=l74 lab=vb}
C {wire.sym} 2400 0 0 0 {name=CW13}
C {lab_pin.sym} 2400 0 0 0 {name=l75 lab=vbd}
