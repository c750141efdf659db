v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mpump.sch    Measure pump and integrator} -400 -340 0 0 0.4 0.4 {}
T {Every current source is a stack of two equal devices; one fin of such a stack is one unit of 10 uA / 6 (1.67 uA).} -400 -280 0 0 0.2 0.2 {}
T {Calibration (mode1 mode0 = 00): 12 units, 20 uA, I/C = 0.105 V/ns at tt. Monitor (01): 114 units, 190 uA, I/C = 1.0 V/ns.} -400 -250 0 0 0.2 0.2 {}
T {thr0 leg: 2 units = I_monitor / 57 (1.75 % of T when held for one T). thr1 leg: 1 unit = I_calibration / 12 (8.3 % of T, one band step).} -400 -220 0 0 0.2 0.2 {}
T {Legs source into v while asserted; the replica pump uses them, the main pump ties them low.} -400 -190 0 0 0.2 0.2 {}
T {RC ramp (mode1 = 1): rst holds v at vss, and from its release the rc-scaled current charges C1 until the comparator is clocked one reference period later.} -400 -160 0 0 0.2 0.2 {}
T {Ramp current: the fine stage (rc0, rc1) puts 16, 17, 18 or 19 units into the pr diode, the coarse stage (rc2, rc3) copies it into v with 28, 35, 44 or 55 fins over 63.} -400 -130 0 0 0.2 0.2 {}
T {The fin products follow 0.64 * 1.0575**code within 0.6 %. At tt, code 8 gives 0.105 V/ns, so vmid falls half a code above code 8 after one period.} -400 -100 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mode0}
C {ipin.sym} -400 180 0 0 {name=p6 lab=mode1}
C {ipin.sym} -400 200 0 0 {name=p7 lab=thr0}
C {ipin.sym} -400 240 0 0 {name=p8 lab=thr1}
C {ipin.sym} -400 280 0 0 {name=p9 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p10 lab=vmid}
C {ipin.sym} -400 360 0 0 {name=p11 lab=ib}
C {ipin.sym} -400 400 0 0 {name=p13 lab=rc0}
C {ipin.sym} -400 440 0 0 {name=p14 lab=rc1}
C {ipin.sym} -400 480 0 0 {name=p15 lab=rc2}
C {ipin.sym} -400 520 0 0 {name=p16 lab=rc3}
C {opin.sym} -400 560 0 0 {name=p17 lab=v}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nd_1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {6 fin x2 diode: 10 uA, unit 1.67 uA a fin of a stack} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt nfin=6}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=nd_1}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 1120 0 0 0 {name=N3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1140 30 0 0 {name=l11 lab=nm_1}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
T {6 fin x2: 10 uA into the pmos diode} 1180 40 0 0 0.15 0.15 {}
C {nfet.sym} 1680 0 0 0 {name=N4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=nm_1}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1700 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 2240 0 0 0 {name=N5 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2260 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 2220 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 2260 30 0 0 {name=l19 lab=pd_1}
C {lab_pin.sym} 2260 0 0 0 {name=l20 lab=vdd}
T {6 fin x2: pmos diode, same unit} 2300 40 0 0 0.15 0.15 {}
C {pfet.sym} 2800 0 0 0 {name=N6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=pd_1}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 240 0 0 {name=N7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=upb}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=up}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {4 fin: drives 28 fins of up switches} 60 280 0 0 0.15 0.15 {}
C {nfet.sym} 560 240 0 0 {name=N8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 210 0 0 {name=l29 lab=upb}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=up}
C {lab_pin.sym} 580 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l32 lab=vss}
C {pfet.sym} 1120 240 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 210 0 0 {name=l33 lab=modeb}
C {lab_pin.sym} 1100 240 0 0 {name=l34 lab=mode0}
C {lab_pin.sym} 1140 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 240 0 0 {name=l36 lab=vdd}
T {1 fin: static control} 1180 280 0 0 0.15 0.15 {}
C {nfet.sym} 1680 240 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 210 0 0 {name=l37 lab=modeb}
C {lab_pin.sym} 1660 240 0 0 {name=l38 lab=mode0}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1700 240 0 0 {name=l40 lab=vss}
C {nfet.sym} 2240 240 0 0 {name=N11 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2260 210 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 2220 240 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 2260 270 0 0 {name=l43 lab=xn_1}
C {lab_pin.sym} 2260 240 0 0 {name=l44 lab=vss}
T {12 fin x2: calibration sink, 20 uA} 2300 280 0 0 0.15 0.15 {}
C {nfet.sym} 2800 240 0 0 {name=N12 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2820 210 0 0 {name=l45 lab=xn_1}
C {lab_pin.sym} 2780 240 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 2820 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2820 240 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=v}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {4 fin: calibration down switch, small to limit charge sharing with v} 60 520 0 0 0.15 0.15 {}
C {nfet.sym} 560 480 0 0 {name=N14 model=nmos_lvt nfin=102}
C {lab_pin.sym} 580 450 0 0 {name=l53 lab=xnm}
C {lab_pin.sym} 540 480 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 580 510 0 0 {name=l55 lab=xnm_1}
C {lab_pin.sym} 580 480 0 0 {name=l56 lab=vss}
T {102 fin x2: monitor sink, adds 170 uA} 620 520 0 0 0.15 0.15 {}
C {nfet.sym} 1120 480 0 0 {name=N15 model=nmos_lvt nfin=102}
C {lab_pin.sym} 1140 450 0 0 {name=l57 lab=xnm_1}
C {lab_pin.sym} 1100 480 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1140 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1140 480 0 0 {name=l60 lab=vss}
C {nfet.sym} 1680 480 0 0 {name=N16 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1700 450 0 0 {name=l61 lab=xnm2}
C {lab_pin.sym} 1660 480 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1700 510 0 0 {name=l63 lab=xnm}
C {lab_pin.sym} 1700 480 0 0 {name=l64 lab=vss}
T {24 fin: monitor down switch, 170 uA} 1740 520 0 0 0.15 0.15 {}
C {nfet.sym} 2240 480 0 0 {name=N17 model=nmos_lvt nfin=24}
C {lab_pin.sym} 2260 450 0 0 {name=l65 lab=v}
C {lab_pin.sym} 2220 480 0 0 {name=l66 lab=mode0}
C {lab_pin.sym} 2260 510 0 0 {name=l67 lab=xnm2}
C {lab_pin.sym} 2260 480 0 0 {name=l68 lab=vss}
T {24 fin: monitor bank select, static in either mode} 2300 520 0 0 0.15 0.15 {}
C {pfet.sym} 2800 480 0 0 {name=N18 model=pmos_lvt nfin=12}
C {lab_pin.sym} 2820 450 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 2780 480 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 2820 510 0 0 {name=l71 lab=xp_1}
C {lab_pin.sym} 2820 480 0 0 {name=l72 lab=vdd}
T {12 fin x2: calibration source, 20 uA} 2860 520 0 0 0.15 0.15 {}
C {pfet.sym} 0 720 0 0 {name=N19 model=pmos_lvt nfin=12}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=xp_1}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vdd}
C {pfet.sym} 560 720 0 0 {name=N20 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 690 0 0 {name=l77 lab=v}
C {lab_pin.sym} 540 720 0 0 {name=l78 lab=upb}
C {lab_pin.sym} 580 750 0 0 {name=l79 lab=xp}
C {lab_pin.sym} 580 720 0 0 {name=l80 lab=vdd}
T {4 fin: calibration up switch, matches the down switch} 620 760 0 0 0.15 0.15 {}
C {pfet.sym} 1120 720 0 0 {name=N21 model=pmos_lvt nfin=102}
C {lab_pin.sym} 1140 690 0 0 {name=l81 lab=xpm}
C {lab_pin.sym} 1100 720 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1140 750 0 0 {name=l83 lab=xpm_1}
C {lab_pin.sym} 1140 720 0 0 {name=l84 lab=vdd}
T {102 fin x2: monitor source, adds 170 uA} 1180 760 0 0 0.15 0.15 {}
C {pfet.sym} 1680 720 0 0 {name=N22 model=pmos_lvt nfin=102}
C {lab_pin.sym} 1700 690 0 0 {name=l85 lab=xpm_1}
C {lab_pin.sym} 1660 720 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 1700 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1700 720 0 0 {name=l88 lab=vdd}
C {pfet.sym} 2240 720 0 0 {name=N23 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2260 690 0 0 {name=l89 lab=xpm2}
C {lab_pin.sym} 2220 720 0 0 {name=l90 lab=upb}
C {lab_pin.sym} 2260 750 0 0 {name=l91 lab=xpm}
C {lab_pin.sym} 2260 720 0 0 {name=l92 lab=vdd}
T {24 fin: monitor up switch} 2300 760 0 0 0.15 0.15 {}
C {pfet.sym} 2800 720 0 0 {name=N24 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2820 690 0 0 {name=l93 lab=v}
C {lab_pin.sym} 2780 720 0 0 {name=l94 lab=modeb}
C {lab_pin.sym} 2820 750 0 0 {name=l95 lab=xpm2}
C {lab_pin.sym} 2820 720 0 0 {name=l96 lab=vdd}
T {24 fin: monitor bank select} 2860 760 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=xt0}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=xt0_1}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
T {2 fin x2: I_monitor / 57} 60 1000 0 0 0.15 0.15 {}
C {pfet.sym} 560 960 0 0 {name=N26 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 930 0 0 {name=l101 lab=xt0_1}
C {lab_pin.sym} 540 960 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 580 990 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 580 960 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1120 960 0 0 {name=N27 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 930 0 0 {name=l105 lab=v}
C {lab_pin.sym} 1100 960 0 0 {name=l106 lab=thr0}
C {lab_pin.sym} 1140 990 0 0 {name=l107 lab=xt0}
C {lab_pin.sym} 1140 960 0 0 {name=l108 lab=vss}
T {4 fin nmos switch: needs no inverter, v stays near vmid} 1180 1000 0 0 0.15 0.15 {}
C {pfet.sym} 1680 960 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 930 0 0 {name=l109 lab=xt1}
C {lab_pin.sym} 1660 960 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 1700 990 0 0 {name=l111 lab=xt1_1}
C {lab_pin.sym} 1700 960 0 0 {name=l112 lab=vdd}
T {1 fin x2: I_calibration / 12, one band step} 1740 1000 0 0 0.15 0.15 {}
C {pfet.sym} 2240 960 0 0 {name=N29 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 930 0 0 {name=l113 lab=xt1_1}
C {lab_pin.sym} 2220 960 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 2260 990 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2260 960 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2800 960 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 930 0 0 {name=l117 lab=v}
C {lab_pin.sym} 2780 960 0 0 {name=l118 lab=thr1}
C {lab_pin.sym} 2820 990 0 0 {name=l119 lab=xt1}
C {lab_pin.sym} 2820 960 0 0 {name=l120 lab=vss}
T {2 fin nmos switch} 2860 1000 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=190f}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=v}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=vss}
T {190 fF: I/C = 1 V/ns at 190 uA} 60 1240 0 0 0.15 0.15 {}
C {nfet.sym} 560 1200 0 0 {name=N31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 580 1170 0 0 {name=l123 lab=v}
C {lab_pin.sym} 540 1200 0 0 {name=l124 lab=rst}
C {lab_pin.sym} 580 1230 0 0 {name=l125 lab=xr}
C {lab_pin.sym} 580 1200 0 0 {name=l126 lab=vss}
T {8 fin nmos: vmid is mid-supply, where one nmos passes it} 620 1240 0 0 0.15 0.15 {}
C {wire.sym} 0 1540 0 0 {name=CW1}
C {lab_pin.sym} 0 1540 0 0 {name=l127 lab=nd_1}
C {wire.sym} 120 1540 0 0 {name=CW2}
C {lab_pin.sym} 120 1540 0 0 {name=l128 lab=pb}
C {wire.sym} 240 1540 0 0 {name=CW3}
C {lab_pin.sym} 240 1540 0 0 {name=l129 lab=nm_1}
C {wire.sym} 360 1540 0 0 {name=CW4}
C {lab_pin.sym} 360 1540 0 0 {name=l130 lab=pd_1}
C {wire.sym} 480 1540 0 0 {name=CW5}
C {lab_pin.sym} 480 1540 0 0 {name=l131 lab=upb}
C {wire.sym} 600 1540 0 0 {name=CW6}
C {lab_pin.sym} 600 1540 0 0 {name=l132 lab=modeb}
C {wire.sym} 720 1540 0 0 {name=CW7}
C {lab_pin.sym} 720 1540 0 0 {name=l133 lab=xn}
C {wire.sym} 840 1540 0 0 {name=CW8}
C {lab_pin.sym} 840 1540 0 0 {name=l134 lab=xn_1}
C {wire.sym} 960 1540 0 0 {name=CW9}
C {lab_pin.sym} 960 1540 0 0 {name=l135 lab=v}
C {wire.sym} 1080 1540 0 0 {name=CW10}
C {lab_pin.sym} 1080 1540 0 0 {name=l136 lab=xnm}
C {wire.sym} 1200 1540 0 0 {name=CW11}
C {lab_pin.sym} 1200 1540 0 0 {name=l137 lab=xnm_1}
C {wire.sym} 1320 1540 0 0 {name=CW12}
C {lab_pin.sym} 1320 1540 0 0 {name=l138 lab=xnm2}
C {wire.sym} 0 1620 0 0 {name=CW13}
C {lab_pin.sym} 0 1620 0 0 {name=l139 lab=xp}
C {wire.sym} 120 1620 0 0 {name=CW14}
C {lab_pin.sym} 120 1620 0 0 {name=l140 lab=xp_1}
C {wire.sym} 240 1620 0 0 {name=CW15}
C {lab_pin.sym} 240 1620 0 0 {name=l141 lab=xpm}
C {wire.sym} 360 1620 0 0 {name=CW16}
C {lab_pin.sym} 360 1620 0 0 {name=l142 lab=xpm_1}
C {wire.sym} 480 1620 0 0 {name=CW17}
C {lab_pin.sym} 480 1620 0 0 {name=l143 lab=xpm2}
C {wire.sym} 600 1620 0 0 {name=CW18}
C {lab_pin.sym} 600 1620 0 0 {name=l144 lab=xt0}
C {wire.sym} 720 1620 0 0 {name=CW19}
C {lab_pin.sym} 720 1620 0 0 {name=l145 lab=xt0_1}
C {wire.sym} 840 1620 0 0 {name=CW20}
C {lab_pin.sym} 840 1620 0 0 {name=l146 lab=xt1}
C {wire.sym} 960 1620 0 0 {name=CW21}
C {lab_pin.sym} 960 1620 0 0 {name=l147 lab=xt1_1}
C {pfet.sym} 0 1860 0 0 {name=N32 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1830 0 0 {name=l1001 lab=mode1b}
C {lab_pin.sym} -20 1860 0 0 {name=l1002 lab=mode1}
C {lab_pin.sym} 20 1890 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} 20 1860 0 0 {name=l1004 lab=vdd}
T {1 fin: static control} 60 1900 0 0 0.15 0.15 {}
C {nfet.sym} 560 1860 0 0 {name=N33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1830 0 0 {name=l1005 lab=mode1b}
C {lab_pin.sym} 540 1860 0 0 {name=l1006 lab=mode1}
C {lab_pin.sym} 580 1890 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 580 1860 0 0 {name=l1008 lab=vss}
C {pfet.sym} 1120 1860 0 0 {name=N34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 1830 0 0 {name=l1009 lab=rc2g}
C {lab_pin.sym} 1100 1860 0 0 {name=l1010 lab=rc2}
C {lab_pin.sym} 1140 1890 0 0 {name=l1011 lab=vdd}
C {lab_pin.sym} 1140 1860 0 0 {name=l1012 lab=vdd}
T {1 fin NAND: rc2 legs only in ramp mode} 1180 1900 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1860 0 0 {name=N35 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1830 0 0 {name=l1013 lab=rc2g}
C {lab_pin.sym} 1660 1860 0 0 {name=l1014 lab=mode1}
C {lab_pin.sym} 1700 1890 0 0 {name=l1015 lab=vdd}
C {lab_pin.sym} 1700 1860 0 0 {name=l1016 lab=vdd}
C {nfet.sym} 2240 1860 0 0 {name=N36 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 1830 0 0 {name=l1017 lab=rc2g}
C {lab_pin.sym} 2220 1860 0 0 {name=l1018 lab=rc2}
C {lab_pin.sym} 2260 1890 0 0 {name=l1019 lab=xg2}
C {lab_pin.sym} 2260 1860 0 0 {name=l1020 lab=vss}
C {nfet.sym} 2800 1860 0 0 {name=N37 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 1830 0 0 {name=l1021 lab=xg2}
C {lab_pin.sym} 2780 1860 0 0 {name=l1022 lab=mode1}
C {lab_pin.sym} 2820 1890 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 2820 1860 0 0 {name=l1024 lab=vss}
C {pfet.sym} 0 2100 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l1025 lab=rc3g}
C {lab_pin.sym} -20 2100 0 0 {name=l1026 lab=rc3}
C {lab_pin.sym} 20 2130 0 0 {name=l1027 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l1028 lab=vdd}
T {1 fin NAND: rc3 legs only in ramp mode} 60 2140 0 0 0.15 0.15 {}
C {pfet.sym} 560 2100 0 0 {name=N39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2070 0 0 {name=l1029 lab=rc3g}
C {lab_pin.sym} 540 2100 0 0 {name=l1030 lab=mode1}
C {lab_pin.sym} 580 2130 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 580 2100 0 0 {name=l1032 lab=vdd}
C {nfet.sym} 1120 2100 0 0 {name=N40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1140 2070 0 0 {name=l1033 lab=rc3g}
C {lab_pin.sym} 1100 2100 0 0 {name=l1034 lab=rc3}
C {lab_pin.sym} 1140 2130 0 0 {name=l1035 lab=xg3}
C {lab_pin.sym} 1140 2100 0 0 {name=l1036 lab=vss}
C {nfet.sym} 1680 2100 0 0 {name=N41 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 2070 0 0 {name=l1037 lab=xg3}
C {lab_pin.sym} 1660 2100 0 0 {name=l1038 lab=mode1}
C {lab_pin.sym} 1700 2130 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 1700 2100 0 0 {name=l1040 lab=vss}
C {nfet.sym} 2240 2100 0 0 {name=N42 model=nmos_lvt nfin=16}
C {lab_pin.sym} 2260 2070 0 0 {name=l1041 lab=xr}
C {lab_pin.sym} 2220 2100 0 0 {name=l1042 lab=mode1b}
C {lab_pin.sym} 2260 2130 0 0 {name=l1043 lab=vmid}
C {lab_pin.sym} 2260 2100 0 0 {name=l1044 lab=vss}
T {16 fin: vmid reset off in ramp mode, twice N31 so it adds little} 2300 2140 0 0 0.15 0.15 {}
C {nfet.sym} 2800 2100 0 0 {name=N43 model=nmos_lvt nfin=24}
C {lab_pin.sym} 2820 2070 0 0 {name=l1045 lab=v}
C {lab_pin.sym} 2780 2100 0 0 {name=l1046 lab=mode1}
C {lab_pin.sym} 2820 2130 0 0 {name=l1047 lab=xz}
C {lab_pin.sym} 2820 2100 0 0 {name=l1048 lab=vss}
T {24 fin: rail reset, holds the running ramp current within 10 mV of vss} 2860 2140 0 0 0.15 0.15 {}
C {nfet.sym} 0 2340 0 0 {name=N44 model=nmos_lvt nfin=24}
C {lab_pin.sym} 20 2310 0 0 {name=l1049 lab=xz}
C {lab_pin.sym} -20 2340 0 0 {name=l1050 lab=rst}
C {lab_pin.sym} 20 2370 0 0 {name=l1051 lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l1052 lab=vss}
C {nfet.sym} 560 2340 0 0 {name=N45 model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 2310 0 0 {name=l1053 lab=pr}
C {lab_pin.sym} 540 2340 0 0 {name=l1054 lab=ib}
C {lab_pin.sym} 580 2370 0 0 {name=l1055 lab=xa0}
C {lab_pin.sym} 580 2340 0 0 {name=l1056 lab=vss}
T {16 fin x2: fine base, 16 units} 620 2380 0 0 0.15 0.15 {}
C {nfet.sym} 1120 2340 0 0 {name=N46 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1140 2310 0 0 {name=l1057 lab=xa0}
C {lab_pin.sym} 1100 2340 0 0 {name=l1058 lab=ib}
C {lab_pin.sym} 1140 2370 0 0 {name=l1059 lab=vss}
C {lab_pin.sym} 1140 2340 0 0 {name=l1060 lab=vss}
C {nfet.sym} 1680 2340 0 0 {name=N47 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 2310 0 0 {name=l1061 lab=xs0}
C {lab_pin.sym} 1660 2340 0 0 {name=l1062 lab=ib}
C {lab_pin.sym} 1700 2370 0 0 {name=l1063 lab=xa1}
C {lab_pin.sym} 1700 2340 0 0 {name=l1064 lab=vss}
T {1 fin x2: rc0, one unit more (x1.0625)} 1740 2380 0 0 0.15 0.15 {}
C {nfet.sym} 2240 2340 0 0 {name=N48 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 2310 0 0 {name=l1065 lab=xa1}
C {lab_pin.sym} 2220 2340 0 0 {name=l1066 lab=ib}
C {lab_pin.sym} 2260 2370 0 0 {name=l1067 lab=vss}
C {lab_pin.sym} 2260 2340 0 0 {name=l1068 lab=vss}
C {nfet.sym} 2800 2340 0 0 {name=N49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 2310 0 0 {name=l1069 lab=pr}
C {lab_pin.sym} 2780 2340 0 0 {name=l1070 lab=rc0}
C {lab_pin.sym} 2820 2370 0 0 {name=l1071 lab=xs0}
C {lab_pin.sym} 2820 2340 0 0 {name=l1072 lab=vss}
T {switch on the drain side, out of the mirror} 2860 2380 0 0 0.15 0.15 {}
C {nfet.sym} 0 2580 0 0 {name=N50 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2550 0 0 {name=l1073 lab=xs1}
C {lab_pin.sym} -20 2580 0 0 {name=l1074 lab=ib}
C {lab_pin.sym} 20 2610 0 0 {name=l1075 lab=xa2}
C {lab_pin.sym} 20 2580 0 0 {name=l1076 lab=vss}
T {2 fin x2: rc1, two units more (x1.125)} 60 2620 0 0 0.15 0.15 {}
C {nfet.sym} 560 2580 0 0 {name=N51 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 2550 0 0 {name=l1077 lab=xa2}
C {lab_pin.sym} 540 2580 0 0 {name=l1078 lab=ib}
C {lab_pin.sym} 580 2610 0 0 {name=l1079 lab=vss}
C {lab_pin.sym} 580 2580 0 0 {name=l1080 lab=vss}
C {nfet.sym} 1120 2580 0 0 {name=N52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1140 2550 0 0 {name=l1081 lab=pr}
C {lab_pin.sym} 1100 2580 0 0 {name=l1082 lab=rc1}
C {lab_pin.sym} 1140 2610 0 0 {name=l1083 lab=xs1}
C {lab_pin.sym} 1140 2580 0 0 {name=l1084 lab=vss}
C {pfet.sym} 1680 2580 0 0 {name=N53 model=pmos_lvt nfin=63}
C {lab_pin.sym} 1700 2550 0 0 {name=l1085 lab=xd1}
C {lab_pin.sym} 1660 2580 0 0 {name=l1086 lab=mode1b}
C {lab_pin.sym} 1700 2610 0 0 {name=l1087 lab=vdd}
C {lab_pin.sym} 1700 2580 0 0 {name=l1088 lab=vdd}
T {63 fin: enable, same density as the leg switches} 1740 2620 0 0 0.15 0.15 {}
C {pfet.sym} 2240 2580 0 0 {name=N54 model=pmos_lvt nfin=63}
C {lab_pin.sym} 2260 2550 0 0 {name=l1089 lab=xd2}
C {lab_pin.sym} 2220 2580 0 0 {name=l1090 lab=pr}
C {lab_pin.sym} 2260 2610 0 0 {name=l1091 lab=xd1}
C {lab_pin.sym} 2260 2580 0 0 {name=l1092 lab=vdd}
T {63 fin x2: ramp diode, sets vmid half a code above code 8 at tt} 2300 2620 0 0 0.15 0.15 {}
C {pfet.sym} 2800 2580 0 0 {name=N55 model=pmos_lvt nfin=63}
C {lab_pin.sym} 2820 2550 0 0 {name=l1093 lab=pr}
C {lab_pin.sym} 2780 2580 0 0 {name=l1094 lab=pr}
C {lab_pin.sym} 2820 2610 0 0 {name=l1095 lab=xd2}
C {lab_pin.sym} 2820 2580 0 0 {name=l1096 lab=vdd}
C {pfet.sym} 0 2820 0 0 {name=N56 model=pmos_lvt nfin=28}
C {lab_pin.sym} 20 2790 0 0 {name=l1097 lab=xb0}
C {lab_pin.sym} -20 2820 0 0 {name=l1098 lab=mode1b}
C {lab_pin.sym} 20 2850 0 0 {name=l1099 lab=vdd}
C {lab_pin.sym} 20 2820 0 0 {name=l1100 lab=vdd}
T {28 fin: coarse base with its switch} 60 2860 0 0 0.15 0.15 {}
C {pfet.sym} 560 2820 0 0 {name=N57 model=pmos_lvt nfin=28}
C {lab_pin.sym} 580 2790 0 0 {name=l1101 lab=xb0_1}
C {lab_pin.sym} 540 2820 0 0 {name=l1102 lab=pr}
C {lab_pin.sym} 580 2850 0 0 {name=l1103 lab=xb0}
C {lab_pin.sym} 580 2820 0 0 {name=l1104 lab=vdd}
C {pfet.sym} 1120 2820 0 0 {name=N58 model=pmos_lvt nfin=28}
C {lab_pin.sym} 1140 2790 0 0 {name=l1105 lab=ro}
C {lab_pin.sym} 1100 2820 0 0 {name=l1106 lab=pr}
C {lab_pin.sym} 1140 2850 0 0 {name=l1107 lab=xb0_1}
C {lab_pin.sym} 1140 2820 0 0 {name=l1108 lab=vdd}
C {pfet.sym} 1680 2820 0 0 {name=N59 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1700 2790 0 0 {name=l1109 lab=xb2}
C {lab_pin.sym} 1660 2820 0 0 {name=l1110 lab=rc2g}
C {lab_pin.sym} 1700 2850 0 0 {name=l1111 lab=vdd}
C {lab_pin.sym} 1700 2820 0 0 {name=l1112 lab=vdd}
T {7 fin: rc2, x1.25} 1740 2860 0 0 0.15 0.15 {}
C {pfet.sym} 2240 2820 0 0 {name=N60 model=pmos_lvt nfin=7}
C {lab_pin.sym} 2260 2790 0 0 {name=l1113 lab=xb2_1}
C {lab_pin.sym} 2220 2820 0 0 {name=l1114 lab=pr}
C {lab_pin.sym} 2260 2850 0 0 {name=l1115 lab=xb2}
C {lab_pin.sym} 2260 2820 0 0 {name=l1116 lab=vdd}
C {pfet.sym} 2800 2820 0 0 {name=N61 model=pmos_lvt nfin=7}
C {lab_pin.sym} 2820 2790 0 0 {name=l1117 lab=ro}
C {lab_pin.sym} 2780 2820 0 0 {name=l1118 lab=pr}
C {lab_pin.sym} 2820 2850 0 0 {name=l1119 lab=xb2_1}
C {lab_pin.sym} 2820 2820 0 0 {name=l1120 lab=vdd}
C {pfet.sym} 0 3060 0 0 {name=N62 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 3030 0 0 {name=l1121 lab=xb3}
C {lab_pin.sym} -20 3060 0 0 {name=l1122 lab=rc3g}
C {lab_pin.sym} 20 3090 0 0 {name=l1123 lab=vdd}
C {lab_pin.sym} 20 3060 0 0 {name=l1124 lab=vdd}
T {16 fin: rc3, x1.571} 60 3100 0 0 0.15 0.15 {}
C {pfet.sym} 560 3060 0 0 {name=N63 model=pmos_lvt nfin=16}
C {lab_pin.sym} 580 3030 0 0 {name=l1125 lab=xb3_1}
C {lab_pin.sym} 540 3060 0 0 {name=l1126 lab=pr}
C {lab_pin.sym} 580 3090 0 0 {name=l1127 lab=xb3}
C {lab_pin.sym} 580 3060 0 0 {name=l1128 lab=vdd}
C {pfet.sym} 1120 3060 0 0 {name=N64 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1140 3030 0 0 {name=l1129 lab=ro}
C {lab_pin.sym} 1100 3060 0 0 {name=l1130 lab=pr}
C {lab_pin.sym} 1140 3090 0 0 {name=l1131 lab=xb3_1}
C {lab_pin.sym} 1140 3060 0 0 {name=l1132 lab=vdd}
C {pfet.sym} 1680 3060 0 0 {name=N65 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 3030 0 0 {name=l1133 lab=xb23}
C {lab_pin.sym} 1660 3060 0 0 {name=l1134 lab=rc2g}
C {lab_pin.sym} 1700 3090 0 0 {name=l1135 lab=vdd}
C {lab_pin.sym} 1700 3060 0 0 {name=l1136 lab=vdd}
T {4 fin: rc2 and rc3, the product term (x1.964 with both)} 1740 3100 0 0 0.15 0.15 {}
C {pfet.sym} 2240 3060 0 0 {name=N66 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2260 3030 0 0 {name=l1137 lab=xb23_1}
C {lab_pin.sym} 2220 3060 0 0 {name=l1138 lab=rc3g}
C {lab_pin.sym} 2260 3090 0 0 {name=l1139 lab=xb23}
C {lab_pin.sym} 2260 3060 0 0 {name=l1140 lab=vdd}
C {pfet.sym} 2800 3060 0 0 {name=N67 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2820 3030 0 0 {name=l1141 lab=xb23_2}
C {lab_pin.sym} 2780 3060 0 0 {name=l1142 lab=pr}
C {lab_pin.sym} 2820 3090 0 0 {name=l1143 lab=xb23_1}
C {lab_pin.sym} 2820 3060 0 0 {name=l1144 lab=vdd}
C {pfet.sym} 0 3300 0 0 {name=N68 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 3270 0 0 {name=l1145 lab=ro}
C {lab_pin.sym} -20 3300 0 0 {name=l1146 lab=pr}
C {lab_pin.sym} 20 3330 0 0 {name=l1147 lab=xb23_2}
C {lab_pin.sym} 20 3300 0 0 {name=l1148 lab=vdd}
C {nfet.sym} 560 3300 0 0 {name=N69 model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 3270 0 0 {name=l1149 lab=v}
C {lab_pin.sym} 540 3300 0 0 {name=l1150 lab=mode1}
C {lab_pin.sym} 580 3330 0 0 {name=l1151 lab=ro}
C {lab_pin.sym} 580 3300 0 0 {name=l1152 lab=vss}
T {16 fin transmission gate onto v, wide so that its drop leaves the legs their headroom} 620 3340 0 0 0.15 0.15 {}
C {pfet.sym} 1120 3300 0 0 {name=N70 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1140 3270 0 0 {name=l1153 lab=v}
C {lab_pin.sym} 1100 3300 0 0 {name=l1154 lab=mode1b}
C {lab_pin.sym} 1140 3330 0 0 {name=l1155 lab=ro}
C {lab_pin.sym} 1140 3300 0 0 {name=l1156 lab=vdd}
C {wire.sym} 0 2700 0 0 {name=CW22}
C {lab_pin.sym} 0 2700 0 0 {name=l1157 lab=mode1b}
C {wire.sym} 120 2700 0 0 {name=CW23}
C {lab_pin.sym} 120 2700 0 0 {name=l1158 lab=rc2g}
C {wire.sym} 240 2700 0 0 {name=CW24}
C {lab_pin.sym} 240 2700 0 0 {name=l1159 lab=xg2}
C {wire.sym} 360 2700 0 0 {name=CW25}
C {lab_pin.sym} 360 2700 0 0 {name=l1160 lab=rc3g}
C {wire.sym} 480 2700 0 0 {name=CW26}
C {lab_pin.sym} 480 2700 0 0 {name=l1161 lab=xg3}
C {wire.sym} 600 2700 0 0 {name=CW27}
C {lab_pin.sym} 600 2700 0 0 {name=l1162 lab=xr}
C {wire.sym} 720 2700 0 0 {name=CW28}
C {lab_pin.sym} 720 2700 0 0 {name=l1163 lab=xz}
C {wire.sym} 840 2700 0 0 {name=CW29}
C {lab_pin.sym} 840 2700 0 0 {name=l1164 lab=pr}
C {wire.sym} 960 2700 0 0 {name=CW30}
C {lab_pin.sym} 960 2700 0 0 {name=l1165 lab=xa0}
C {wire.sym} 1080 2700 0 0 {name=CW31}
C {lab_pin.sym} 1080 2700 0 0 {name=l1166 lab=xs0}
C {wire.sym} 1200 2700 0 0 {name=CW32}
C {lab_pin.sym} 1200 2700 0 0 {name=l1167 lab=xa1}
C {wire.sym} 1320 2700 0 0 {name=CW33}
C {lab_pin.sym} 1320 2700 0 0 {name=l1168 lab=xs1}
C {wire.sym} 0 2780 0 0 {name=CW34}
C {lab_pin.sym} 0 2780 0 0 {name=l1169 lab=xa2}
C {wire.sym} 120 2780 0 0 {name=CW35}
C {lab_pin.sym} 120 2780 0 0 {name=l1170 lab=xd1}
C {wire.sym} 240 2780 0 0 {name=CW36}
C {lab_pin.sym} 240 2780 0 0 {name=l1171 lab=xd2}
C {wire.sym} 360 2780 0 0 {name=CW37}
C {lab_pin.sym} 360 2780 0 0 {name=l1172 lab=xb0}
C {wire.sym} 480 2780 0 0 {name=CW38}
C {lab_pin.sym} 480 2780 0 0 {name=l1173 lab=xb0_1}
C {wire.sym} 600 2780 0 0 {name=CW39}
C {lab_pin.sym} 600 2780 0 0 {name=l1174 lab=xb2}
C {wire.sym} 720 2780 0 0 {name=CW40}
C {lab_pin.sym} 720 2780 0 0 {name=l1175 lab=xb2_1}
C {wire.sym} 840 2780 0 0 {name=CW41}
C {lab_pin.sym} 840 2780 0 0 {name=l1176 lab=xb3}
C {wire.sym} 960 2780 0 0 {name=CW42}
C {lab_pin.sym} 960 2780 0 0 {name=l1177 lab=xb3_1}
C {wire.sym} 1080 2780 0 0 {name=CW43}
C {lab_pin.sym} 1080 2780 0 0 {name=l1178 lab=xb23}
C {wire.sym} 1200 2780 0 0 {name=CW44}
C {lab_pin.sym} 1200 2780 0 0 {name=l1179 lab=xb23_1}
C {wire.sym} 1320 2780 0 0 {name=CW45}
C {lab_pin.sym} 1320 2780 0 0 {name=l1180 lab=xb23_2}
C {wire.sym} 0 2860 0 0 {name=CW46}
C {lab_pin.sym} 0 2860 0 0 {name=l1181 lab=ro}
