v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vreg}
C {ipin.sym} -400 120 0 0 {name=p4 lab=osc}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck}
C {pfet.sym} 0 -200 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=osc}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {2 fin: weak, input high is only vreg} 40 -210 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=osc}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {4 fin: trip point 0.31 V, under the lowest vreg (0.42 V)} 40 -10 0 0 0.15 0.15 {}
C {wire.sym} 100 -100 0 0 {name=CW1}
C {lab_pin.sym} 100 -100 0 0 {name=l9 lab=x1}
C {pfet.sym} 300 -200 0 0 {name=NP2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 320 -230 0 0 {name=l10 lab=x2}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 320 -170 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l13 lab=vdd}
T {4 fin} 340 -210 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NN2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
C {wire.sym} 400 -100 0 0 {name=CW2}
C {lab_pin.sym} 400 -100 0 0 {name=l18 lab=x2}
C {pfet.sym} 600 -200 0 0 {name=NP3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=x2}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=vdd}
T {8 fin: drives about 3 fF} 640 -210 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=NN3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vss}
C {wire.sym} 700 -100 0 0 {name=CW3}
C {lab_pin.sym} 700 -100 0 0 {name=l27 lab=ck}
T {vreg is not used: the first stage runs from vdd} 0 200 0 0 0.2 0.2 {}
T {lvlrest.sch    ring swing to full-swing clock} -400 -600 0 0 0.4 0.4 {}
