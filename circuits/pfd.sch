v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch    tri-state PFD, dynamic-armed flops, reset delay} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=rst}
C {opin.sym} -400 0 0 0 {name=p6 lab=up}
C {opin.sym} -400 40 0 0 {name=p7 lab=upb}
C {opin.sym} -400 80 0 0 {name=p8 lab=dn}
C {opin.sym} -400 120 0 0 {name=p9 lab=dnb}
T {wire load, one per local net} -760 -260 0 0 0.3 0.3 {}
C {wire.sym} -700 -200 0 0 {name=CW1}
C {lab_pin.sym} -700 -200 0 0 {name=l121 lab=arm_dn}
C {wire.sym} -700 -160 0 0 {name=CW2}
C {lab_pin.sym} -700 -160 0 0 {name=l122 lab=arm_up}
C {wire.sym} -700 -120 0 0 {name=CW3}
C {lab_pin.sym} -700 -120 0 0 {name=l123 lab=both}
C {wire.sym} -700 -80 0 0 {name=CW4}
C {lab_pin.sym} -700 -80 0 0 {name=l124 lab=both_p}
C {wire.sym} -700 -40 0 0 {name=CW5}
C {lab_pin.sym} -700 -40 0 0 {name=l125 lab=clear}
C {wire.sym} -700 0 0 0 {name=CW6}
C {lab_pin.sym} -700 0 0 0 {name=l126 lab=clear_p}
C {wire.sym} -700 40 0 0 {name=CW7}
C {lab_pin.sym} -700 40 0 0 {name=l127 lab=clearb}
C {wire.sym} -700 80 0 0 {name=CW8}
C {lab_pin.sym} -700 80 0 0 {name=l128 lab=dn}
C {wire.sym} -700 120 0 0 {name=CW9}
C {lab_pin.sym} -700 120 0 0 {name=l129 lab=dnb}
C {wire.sym} -700 160 0 0 {name=CW10}
C {lab_pin.sym} -700 160 0 0 {name=l130 lab=pre_dn}
C {wire.sym} -700 200 0 0 {name=CW11}
C {lab_pin.sym} -700 200 0 0 {name=l131 lab=pre_up}
C {wire.sym} -700 240 0 0 {name=CW12}
C {lab_pin.sym} -700 240 0 0 {name=l132 lab=set_dn}
C {wire.sym} -700 280 0 0 {name=CW13}
C {lab_pin.sym} -700 280 0 0 {name=l133 lab=set_up}
C {wire.sym} -700 320 0 0 {name=CW14}
C {lab_pin.sym} -700 320 0 0 {name=l134 lab=stack_dn}
C {wire.sym} -700 360 0 0 {name=CW15}
C {lab_pin.sym} -700 360 0 0 {name=l135 lab=stack_up}
C {wire.sym} -700 400 0 0 {name=CW16}
C {lab_pin.sym} -700 400 0 0 {name=l136 lab=up}
C {wire.sym} -700 440 0 0 {name=CW17}
C {lab_pin.sym} -700 440 0 0 {name=l137 lab=upb}
T {up flop: arm node, set NAND, output drivers} 0 180 0 0 0.4 0.4 {}
C {pfet.sym} 200 300 0 0 {name=NUP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=pre_up}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=clear}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vdd}
T {2 fin: arm precharge, clear blocks it} 240 340 0 0 0.2 0.2 {}
C {pfet.sym} 620 300 0 0 {name=NUP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 640 270 0 0 {name=l5 lab=arm_up}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 640 330 0 0 {name=l7 lab=pre_up}
C {lab_pin.sym} 640 300 0 0 {name=l8 lab=vdd}
T {2 fin: arms while ref is low} 660 340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 300 0 0 {name=NUP3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 270 0 0 {name=l9 lab=arm_up}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=clear}
C {lab_pin.sym} 1060 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l12 lab=vss}
T {2 fin: clears arm in one gate delay} 1080 340 0 0 0.2 0.2 {}
C {pfet.sym} 1460 300 0 0 {name=NUP4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 270 0 0 {name=l13 lab=set_up}
C {lab_pin.sym} 1440 300 0 0 {name=l14 lab=arm_up}
C {lab_pin.sym} 1480 330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l16 lab=vdd}
T {2 fin: clear returns set high} 1500 340 0 0 0.2 0.2 {}
C {nfet.sym} 1880 300 0 0 {name=NUP5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1900 270 0 0 {name=l17 lab=set_up}
C {lab_pin.sym} 1860 300 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1900 330 0 0 {name=l19 lab=stack_up}
C {lab_pin.sym} 1900 300 0 0 {name=l20 lab=vss}
T {3 fin: sets on the ref edge} 1920 340 0 0 0.2 0.2 {}
C {nfet.sym} 2300 300 0 0 {name=NUP6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2320 270 0 0 {name=l21 lab=stack_up}
C {lab_pin.sym} 2280 300 0 0 {name=l22 lab=arm_up}
C {lab_pin.sym} 2320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 300 0 0 {name=l24 lab=vss}
T {3 fin: stacked with the clock device} 2340 340 0 0 0.2 0.2 {}
C {pfet.sym} 200 600 0 0 {name=NUP7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=up}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=set_up}
C {lab_pin.sym} 220 630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vdd}
T {3 fin: drives pump switch gates} 240 640 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=NUP8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 640 570 0 0 {name=l29 lab=up}
C {lab_pin.sym} 600 600 0 0 {name=l30 lab=set_up}
C {lab_pin.sym} 640 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l32 lab=vss}
T {2 fin: drives pump switch gates} 660 640 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=NUP9 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 570 0 0 {name=l33 lab=upb}
C {lab_pin.sym} 1020 600 0 0 {name=l34 lab=up}
C {lab_pin.sym} 1060 630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l36 lab=vdd}
T {3 fin: complement, one gate later} 1080 640 0 0 0.2 0.2 {}
C {nfet.sym} 1460 600 0 0 {name=NUP10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 570 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 1440 600 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1480 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l40 lab=vss}
T {2 fin: complement, one gate later} 1500 640 0 0 0.2 0.2 {}
T {dn flop: arm node, set NAND, output drivers} 0 780 0 0 0.4 0.4 {}
C {pfet.sym} 200 900 0 0 {name=NDN1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 870 0 0 {name=l41 lab=pre_dn}
C {lab_pin.sym} 180 900 0 0 {name=l42 lab=clear}
C {lab_pin.sym} 220 930 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l44 lab=vdd}
T {2 fin: arm precharge, clear blocks it} 240 940 0 0 0.2 0.2 {}
C {pfet.sym} 620 900 0 0 {name=NDN2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 640 870 0 0 {name=l45 lab=arm_dn}
C {lab_pin.sym} 600 900 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 640 930 0 0 {name=l47 lab=pre_dn}
C {lab_pin.sym} 640 900 0 0 {name=l48 lab=vdd}
T {2 fin: arms while fb is low} 660 940 0 0 0.2 0.2 {}
C {nfet.sym} 1040 900 0 0 {name=NDN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 870 0 0 {name=l49 lab=arm_dn}
C {lab_pin.sym} 1020 900 0 0 {name=l50 lab=clear}
C {lab_pin.sym} 1060 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l52 lab=vss}
T {2 fin: clears arm in one gate delay} 1080 940 0 0 0.2 0.2 {}
C {pfet.sym} 1460 900 0 0 {name=NDN4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 870 0 0 {name=l53 lab=set_dn}
C {lab_pin.sym} 1440 900 0 0 {name=l54 lab=arm_dn}
C {lab_pin.sym} 1480 930 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l56 lab=vdd}
T {2 fin: clear returns set high} 1500 940 0 0 0.2 0.2 {}
C {nfet.sym} 1880 900 0 0 {name=NDN5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1900 870 0 0 {name=l57 lab=set_dn}
C {lab_pin.sym} 1860 900 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 1900 930 0 0 {name=l59 lab=stack_dn}
C {lab_pin.sym} 1900 900 0 0 {name=l60 lab=vss}
T {3 fin: sets on the fb edge} 1920 940 0 0 0.2 0.2 {}
C {nfet.sym} 2300 900 0 0 {name=NDN6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2320 870 0 0 {name=l61 lab=stack_dn}
C {lab_pin.sym} 2280 900 0 0 {name=l62 lab=arm_dn}
C {lab_pin.sym} 2320 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2320 900 0 0 {name=l64 lab=vss}
T {3 fin: stacked with the clock device} 2340 940 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=NDN7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 180 1200 0 0 {name=l66 lab=set_dn}
C {lab_pin.sym} 220 1230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=vdd}
T {3 fin: drives pump switch gates} 240 1240 0 0 0.2 0.2 {}
C {nfet.sym} 620 1200 0 0 {name=NDN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 640 1170 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 600 1200 0 0 {name=l70 lab=set_dn}
C {lab_pin.sym} 640 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 640 1200 0 0 {name=l72 lab=vss}
T {2 fin: drives pump switch gates} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1200 0 0 {name=NDN9 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 1170 0 0 {name=l73 lab=dnb}
C {lab_pin.sym} 1020 1200 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1060 1230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l76 lab=vdd}
T {3 fin: complement, one gate later} 1080 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1200 0 0 {name=NDN10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1170 0 0 {name=l77 lab=dnb}
C {lab_pin.sym} 1440 1200 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1480 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l80 lab=vss}
T {2 fin: complement, one gate later} 1500 1240 0 0 0.2 0.2 {}
T {reset: both set, delayed, or external rst} 0 1380 0 0 0.4 0.4 {}
C {pfet.sym} 200 1500 0 0 {name=NR1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1470 0 0 {name=l81 lab=both_p}
C {lab_pin.sym} 180 1500 0 0 {name=l82 lab=set_up}
C {lab_pin.sym} 220 1530 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l84 lab=vdd}
T {2 fin: NOR of both set nodes} 240 1540 0 0 0.2 0.2 {}
C {pfet.sym} 620 1500 0 0 {name=NR2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 640 1470 0 0 {name=l85 lab=both}
C {lab_pin.sym} 600 1500 0 0 {name=l86 lab=set_dn}
C {lab_pin.sym} 640 1530 0 0 {name=l87 lab=both_p}
C {lab_pin.sym} 640 1500 0 0 {name=l88 lab=vdd}
T {1 fin: stacked NOR pull-up, its slow rise sets the reset delay} 660 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1500 0 0 {name=NR3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1470 0 0 {name=l89 lab=both}
C {lab_pin.sym} 1020 1500 0 0 {name=l90 lab=set_up}
C {lab_pin.sym} 1060 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 1500 0 0 {name=l92 lab=vss}
T {1 fin: NOR pull-down} 1080 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1500 0 0 {name=NR4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 1470 0 0 {name=l93 lab=both}
C {lab_pin.sym} 1440 1500 0 0 {name=l94 lab=set_dn}
C {lab_pin.sym} 1480 1530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l96 lab=vss}
T {1 fin: NOR pull-down} 1500 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1500 0 0 {name=NR5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1900 1470 0 0 {name=l97 lab=clear_p}
C {lab_pin.sym} 1860 1500 0 0 {name=l98 lab=both}
C {lab_pin.sym} 1900 1530 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1900 1500 0 0 {name=l100 lab=vdd}
T {2 fin: NOR with external rst} 1920 1540 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1500 0 0 {name=NR6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 1470 0 0 {name=l101 lab=clearb}
C {lab_pin.sym} 2280 1500 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 2320 1530 0 0 {name=l103 lab=clear_p}
C {lab_pin.sym} 2320 1500 0 0 {name=l104 lab=vdd}
T {2 fin: stacked NOR pull-up} 2340 1540 0 0 0.2 0.2 {}
C {nfet.sym} 200 1800 0 0 {name=NR7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1770 0 0 {name=l105 lab=clearb}
C {lab_pin.sym} 180 1800 0 0 {name=l106 lab=both}
C {lab_pin.sym} 220 1830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l108 lab=vss}
T {1 fin: NOR pull-down} 240 1840 0 0 0.2 0.2 {}
C {nfet.sym} 620 1800 0 0 {name=NR8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 640 1770 0 0 {name=l109 lab=clearb}
C {lab_pin.sym} 600 1800 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 640 1830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 640 1800 0 0 {name=l112 lab=vss}
T {1 fin: NOR pull-down} 660 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=NR30 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 1770 0 0 {name=l113 lab=clear}
C {lab_pin.sym} 1020 1800 0 0 {name=l114 lab=clearb}
C {lab_pin.sym} 1060 1830 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l116 lab=vdd}
T {3 fin: clear drives both flops} 1080 1840 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1800 0 0 {name=NR31 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1480 1770 0 0 {name=l117 lab=clear}
C {lab_pin.sym} 1440 1800 0 0 {name=l118 lab=clearb}
C {lab_pin.sym} 1480 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l120 lab=vss}
T {3 fin: clear drives both flops} 1500 1840 0 0 0.2 0.2 {}
