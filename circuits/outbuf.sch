v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch    output clock buffer into 20 fF} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=ck}
C {opin.sym} -200 -150 0 0 {name=p4 lab=clk_out}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=b1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 160 0 0 0 {name=N2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
T {Input stage at 1 fin keeps the level-restore load small (1 fin pmos, 1 fin nmos)} 320 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=N3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=b2}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=vdd}
C {nfet.sym} 160 120 0 0 {name=N4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 180 90 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 140 120 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 180 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l16 lab=vss}
T {Fanout 3.5 (4 fin pmos, 3 fin nmos)} 320 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=N5 model=pmos_lvt nfin=12}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=b3}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vdd}
C {nfet.sym} 160 240 0 0 {name=N6 model=nmos_lvt nfin=10}
C {lab_pin.sym} 180 210 0 0 {name=l21 lab=b3}
C {lab_pin.sym} 140 240 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 180 270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 180 240 0 0 {name=l24 lab=vss}
T {Fanout 3 (12 fin pmos, 10 fin nmos)} 320 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=N7 model=pmos_lvt nfin=24}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=clk_out}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=vdd}
C {nfet.sym} 160 360 0 0 {name=N8 model=nmos_lvt nfin=20}
C {lab_pin.sym} 180 330 0 0 {name=l29 lab=clk_out}
C {lab_pin.sym} 140 360 0 0 {name=l30 lab=b3}
C {lab_pin.sym} 180 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l32 lab=vss}
T {Output stage at twice the previous one gives 13 ps edges into 20 fF at tt (24 fin pmos, 20 fin nmos)} 320 350 0 0 0.2 0.2 {}
C {wire.sym} -600 0 0 0 {name=CW1}
C {lab_pin.sym} -600 0 0 0 {name=l33 lab=b1}
C {wire.sym} -700 0 0 0 {name=CW2}
C {lab_pin.sym} -700 0 0 0 {name=l34 lab=b2}
C {wire.sym} -800 0 0 0 {name=CW3}
C {lab_pin.sym} -800 0 0 0 {name=l35 lab=b3}
C {wire.sym} -900 0 0 0 {name=CW4}
C {lab_pin.sym} -900 0 0 0 {name=l36 lab=clk_out}
T {Wire load cw on every local net} -1300 -60 0 0 0.2 0.2 {}
