v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    StrongARM comparator and latch} -400 -340 0 0 0.4 0.4 {}
T {cmp_clk low resets; its rising edge compares. cmp_q = 1 when vm > vr, which is an oscillator faster than the reference.} -400 -280 0 0 0.2 0.2 {}
T {Only the output that falls in regeneration drives its writer; the writers never both conduct once the outputs have split.} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vr}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cmp_clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=cmp_q}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cmp_clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {32 fin: tail, regenerates within about 60 ps of the clock at ss_cold} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt nfin=240}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=vm}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {240 fin: pair sigma 48 mV/sqrt(240) = 3.1 mV} 620 40 0 0 0.15 0.15 {}
C {nfet.sym} 1120 0 0 0 {name=N3 model=nmos_lvt nfin=240}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=dq}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 1140 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1680 0 0 0 {name=N4 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=on}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=op}
C {lab_pin.sym} 1700 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vss}
T {32 fin: latch nmos, offset divided by the pair's gain} 1740 40 0 0 0.15 0.15 {}
C {nfet.sym} 2240 0 0 0 {name=N5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 2260 -30 0 0 {name=l17 lab=op}
C {lab_pin.sym} 2220 0 0 0 {name=l18 lab=on}
C {lab_pin.sym} 2260 30 0 0 {name=l19 lab=dq}
C {lab_pin.sym} 2260 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 2800 0 0 0 {name=N6 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=on}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=op}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vdd}
T {16 fin: latch pmos} 2860 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N7 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=op}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=on}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {pfet.sym} 560 240 0 0 {name=N8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 210 0 0 {name=l29 lab=on}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=cmp_clk}
C {lab_pin.sym} 580 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l32 lab=vdd}
T {4 fin: reset of the outputs} 620 280 0 0 0.15 0.15 {}
C {pfet.sym} 1120 240 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1140 210 0 0 {name=l33 lab=op}
C {lab_pin.sym} 1100 240 0 0 {name=l34 lab=cmp_clk}
C {lab_pin.sym} 1140 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 240 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1680 240 0 0 {name=N10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 210 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 1660 240 0 0 {name=l38 lab=cmp_clk}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 240 0 0 {name=l40 lab=vdd}
T {4 fin: reset of the pair drains, removes memory} 1740 280 0 0 0.15 0.15 {}
C {pfet.sym} 2240 240 0 0 {name=N11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2260 210 0 0 {name=l41 lab=dq}
C {lab_pin.sym} 2220 240 0 0 {name=l42 lab=cmp_clk}
C {lab_pin.sym} 2260 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2260 240 0 0 {name=l44 lab=vdd}
C {pfet.sym} 2800 240 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 210 0 0 {name=l45 lab=set}
C {lab_pin.sym} 2780 240 0 0 {name=l46 lab=on}
C {lab_pin.sym} 2820 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2820 240 0 0 {name=l48 lab=vdd}
T {4:1 nmos:pmos: low switching threshold, ignores the common-mode droop} 2860 280 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=set}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=on}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {pfet.sym} 560 480 0 0 {name=N14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 450 0 0 {name=l53 lab=clr}
C {lab_pin.sym} 540 480 0 0 {name=l54 lab=op}
C {lab_pin.sym} 580 510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1120 480 0 0 {name=N15 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 450 0 0 {name=l57 lab=clr}
C {lab_pin.sym} 1100 480 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1140 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1140 480 0 0 {name=l60 lab=vss}
C {nfet.sym} 1680 480 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 450 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1660 480 0 0 {name=l62 lab=set}
C {lab_pin.sym} 1700 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l64 lab=vss}
T {2 fin: writes the keeper pair over its 1 fin pmos} 1740 520 0 0 0.15 0.15 {}
C {nfet.sym} 2240 480 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2260 450 0 0 {name=l65 lab=cmp_q}
C {lab_pin.sym} 2220 480 0 0 {name=l66 lab=clr}
C {lab_pin.sym} 2260 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2260 480 0 0 {name=l68 lab=vss}
C {pfet.sym} 2800 480 0 0 {name=N18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 450 0 0 {name=l69 lab=cmp_q}
C {lab_pin.sym} 2780 480 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 2820 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l72 lab=vdd}
T {1 fin keeper pair: holds the decision through reset} 2860 520 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=cmp_q}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
C {pfet.sym} 560 720 0 0 {name=N20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 690 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 540 720 0 0 {name=l78 lab=cmp_q}
C {lab_pin.sym} 580 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1120 720 0 0 {name=N21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 690 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1100 720 0 0 {name=l82 lab=cmp_q}
C {lab_pin.sym} 1140 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1140 720 0 0 {name=l84 lab=vss}
C {wire.sym} 0 1060 0 0 {name=CW1}
C {lab_pin.sym} 0 1060 0 0 {name=l85 lab=tail}
C {wire.sym} 120 1060 0 0 {name=CW2}
C {lab_pin.sym} 120 1060 0 0 {name=l86 lab=dp}
C {wire.sym} 240 1060 0 0 {name=CW3}
C {lab_pin.sym} 240 1060 0 0 {name=l87 lab=dq}
C {wire.sym} 360 1060 0 0 {name=CW4}
C {lab_pin.sym} 360 1060 0 0 {name=l88 lab=on}
C {wire.sym} 480 1060 0 0 {name=CW5}
C {lab_pin.sym} 480 1060 0 0 {name=l89 lab=op}
C {wire.sym} 600 1060 0 0 {name=CW6}
C {lab_pin.sym} 600 1060 0 0 {name=l90 lab=set}
C {wire.sym} 720 1060 0 0 {name=CW7}
C {lab_pin.sym} 720 1060 0 0 {name=l91 lab=clr}
C {wire.sym} 840 1060 0 0 {name=CW8}
C {lab_pin.sym} 840 1060 0 0 {name=l92 lab=qb}
C {wire.sym} 960 1060 0 0 {name=CW9}
C {lab_pin.sym} 960 1060 0 0 {name=l93 lab=cmp_q}
