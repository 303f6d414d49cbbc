v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bs_comp.sch: StrongARM comparator, offset trim and decision latch
---------------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {In trim mode the comparator is clocked by ref after the windows; each decision} -40 -330 0 0 0.25 0.25 {}
T {bleeds the winning side's aux gate through N24, so the offset walks to zero.} -40 -305 0 0 0.25 0.25 {}
T {dec high: the fb period is shorter than the ref period (ring fast).} -40 -280 0 0 0.25 0.25 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=vp}
C {ipin.sym} 120 -220 0 0 {name=p2 lab=vn}
C {ipin.sym} 240 -220 0 0 {name=p3 lab=done}
C {ipin.sym} 360 -220 0 0 {name=p4 lab=ref}
C {ipin.sym} 480 -220 0 0 {name=p5 lab=trim}
C {ipin.sym} 600 -220 0 0 {name=p6 lab=rstb}
C {opin.sym} 720 -220 0 0 {name=p7 lab=dec}
C {iopin.sym} 840 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 -220 0 0 {name=p9 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=trimb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trim}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {trim inverter} 45 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=trimb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=trim}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=o1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {clkb = not(done and (ref or not trim))} 685 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=trimb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {pmos_lvt.sym} 1280 0 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=done}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
C {nmos_lvt.sym} 0 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=o2}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
C {nmos_lvt.sym} 320 200 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=trimb}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=o2}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 640 200 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=done}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vss}
C {pmos_lvt.sym} 960 200 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 170 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=vdd}
T {clock driver} 1005 145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 200 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1260 200 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l40 lab=vss}
C {nmos_lvt.sym} 0 400 0 0 {name=N11 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {tail} 45 345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 400 0 0 {name=N12 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 340 370 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 300 400 0 0 {name=l46 lab=vp}
C {lab_pin.sym} 340 430 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 340 400 0 0 {name=l48 lab=vss}
T {input pair: 4 fins, 7 mV sigma before trim} 365 345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 400 0 0 {name=N13 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 660 370 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=vn}
C {lab_pin.sym} 660 430 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 660 400 0 0 {name=l52 lab=vss}
C {nmos_lvt.sym} 960 400 0 0 {name=N14 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 980 370 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 940 400 0 0 {name=l54 lab=vtp}
C {lab_pin.sym} 980 430 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=vss}
T {trim pair} 1005 345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 400 0 0 {name=N15 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1300 370 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 1260 400 0 0 {name=l58 lab=vtn}
C {lab_pin.sym} 1300 430 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1300 400 0 0 {name=l60 lab=vss}
C {nmos_lvt.sym} 0 600 0 0 {name=N16 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=xp}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {latch} 45 545 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 600 0 0 {name=N17 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 340 570 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 300 600 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 340 630 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 340 600 0 0 {name=l68 lab=vss}
C {pmos_lvt.sym} 640 600 0 0 {name=N18 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 660 570 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 660 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l72 lab=vdd}
C {pmos_lvt.sym} 960 600 0 0 {name=N19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 570 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 940 600 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 980 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=vdd}
C {pmos_lvt.sym} 1280 600 0 0 {name=N20 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 570 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1260 600 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1300 630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l80 lab=vdd}
T {precharge} 1325 545 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 800 0 0 {name=N21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
C {pmos_lvt.sym} 320 800 0 0 {name=N21a model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 770 0 0 {name=l85 lab=xp}
C {lab_pin.sym} 300 800 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 340 830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l88 lab=vdd}
T {inner precharge: no memory of the last decision} 365 745 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 640 800 0 0 {name=N21b model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 770 0 0 {name=l89 lab=xn}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 660 830 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l92 lab=vdd}
C {pmos_lvt.sym} 960 800 0 0 {name=N22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 770 0 0 {name=l93 lab=ts}
C {lab_pin.sym} 940 800 0 0 {name=l94 lab=opq}
C {lab_pin.sym} 980 830 0 0 {name=l95 lab=vtp}
C {lab_pin.sym} 980 800 0 0 {name=l96 lab=vdd}
T {p won: bleed the p side} 1005 745 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1280 800 0 0 {name=N23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 770 0 0 {name=l97 lab=ts}
C {lab_pin.sym} 1260 800 0 0 {name=l98 lab=onq}
C {lab_pin.sym} 1300 830 0 0 {name=l99 lab=vtn}
C {lab_pin.sym} 1300 800 0 0 {name=l100 lab=vdd}
T {n won: bleed the n side} 1325 745 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N24 model=pmos_lvt nfin=1 l=2u}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=trimb}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=ts}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vdd}
T {long: sets the trim step} 45 945 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 320 1000 0 0 {name=N25 model=pmos_lvt nfin=1 l=2u}
C {lab_pin.sym} 340 970 0 0 {name=l105 lab=tu}
C {lab_pin.sym} 300 1000 0 0 {name=l106 lab=trimb}
C {lab_pin.sym} 340 1030 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l108 lab=vdd}
T {long: matches N24} 365 945 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 640 1000 0 0 {name=N26 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 970 0 0 {name=l109 lab=vtn}
C {lab_pin.sym} 620 1000 0 0 {name=l110 lab=opq}
C {lab_pin.sym} 660 1030 0 0 {name=l111 lab=tu}
C {lab_pin.sym} 660 1000 0 0 {name=l112 lab=vdd}
T {p won: lift the n side} 685 945 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 960 1000 0 0 {name=N27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 970 0 0 {name=l113 lab=vtp}
C {lab_pin.sym} 940 1000 0 0 {name=l114 lab=onq}
C {lab_pin.sym} 980 1030 0 0 {name=l115 lab=tu}
C {lab_pin.sym} 980 1000 0 0 {name=l116 lab=vdd}
T {n won: lift the p side} 1005 945 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1280 1000 0 0 {name=N28 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1300 970 0 0 {name=l117 lab=t1}
C {lab_pin.sym} 1260 1000 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 1300 1030 0 0 {name=l119 lab=vtp}
C {lab_pin.sym} 1300 1000 0 0 {name=l120 lab=vdd}
T {trim start: aux gates equalised} 1325 945 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=N29 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=vtn}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=trimb}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
C {nmos_lvt.sym} 320 1200 0 0 {name=N30 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 340 1170 0 0 {name=l125 lab=t3}
C {lab_pin.sym} 300 1200 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 340 1230 0 0 {name=l127 lab=vtp}
C {lab_pin.sym} 340 1200 0 0 {name=l128 lab=vss}
C {nmos_lvt.sym} 640 1200 0 0 {name=N31 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 660 1170 0 0 {name=l129 lab=vtn}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=trim}
C {lab_pin.sym} 660 1230 0 0 {name=l131 lab=t3}
C {lab_pin.sym} 660 1200 0 0 {name=l132 lab=vss}
C {pmos_lvt.sym} 960 1200 0 0 {name=N32 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 1170 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 940 1200 0 0 {name=l134 lab=rstb}
C {lab_pin.sym} 980 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l136 lab=vdd}
T {reset inverter} 1005 1145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 1200 0 0 {name=N33 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1170 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 1260 1200 0 0 {name=l138 lab=rstb}
C {lab_pin.sym} 1300 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1300 1200 0 0 {name=l140 lab=vss}
C {pmos_lvt.sym} 0 1400 0 0 {name=N34 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l141 lab=t2}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 20 1430 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l144 lab=vdd}
T {and lifted to about vdd - vt} 45 1345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 1400 0 0 {name=N35 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 340 1370 0 0 {name=l145 lab=t2}
C {lab_pin.sym} 300 1400 0 0 {name=l146 lab=trim}
C {lab_pin.sym} 340 1430 0 0 {name=l147 lab=vtp}
C {lab_pin.sym} 340 1400 0 0 {name=l148 lab=vss}
T {follower} 365 1345 0 0 0.18 0.18 {}
C {cap.sym} 640 1400 0 0 {name=C1 value=200f*cfac}
C {lab_pin.sym} 640 1370 0 0 {name=l149 lab=vtp}
C {lab_pin.sym} 640 1430 0 0 {name=l150 lab=vss}
T {trim store} 685 1345 0 0 0.18 0.18 {}
C {cap.sym} 960 1400 0 0 {name=C2 value=200f*cfac}
C {lab_pin.sym} 960 1370 0 0 {name=l151 lab=vtn}
C {lab_pin.sym} 960 1430 0 0 {name=l152 lab=vss}
C {pmos_lvt.sym} 1280 1400 0 0 {name=N36 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1370 0 0 {name=l153 lab=dec}
C {lab_pin.sym} 1260 1400 0 0 {name=l154 lab=opq}
C {lab_pin.sym} 1300 1430 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1300 1400 0 0 {name=l156 lab=vdd}
T {decision latch} 1325 1345 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1600 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l157 lab=dec}
C {lab_pin.sym} -20 1600 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 20 1630 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l160 lab=vdd}
C {nmos_lvt.sym} 320 1600 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 1570 0 0 {name=l161 lab=dec}
C {lab_pin.sym} 300 1600 0 0 {name=l162 lab=opq}
C {lab_pin.sym} 340 1630 0 0 {name=l163 lab=l1}
C {lab_pin.sym} 340 1600 0 0 {name=l164 lab=vss}
C {nmos_lvt.sym} 640 1600 0 0 {name=N39 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 1570 0 0 {name=l165 lab=l1}
C {lab_pin.sym} 620 1600 0 0 {name=l166 lab=qb}
C {lab_pin.sym} 660 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 660 1600 0 0 {name=l168 lab=vss}
C {pmos_lvt.sym} 960 1600 0 0 {name=N40 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 1570 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 940 1600 0 0 {name=l170 lab=onq}
C {lab_pin.sym} 980 1630 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l172 lab=vdd}
C {pmos_lvt.sym} 1280 1600 0 0 {name=N41 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1570 0 0 {name=l173 lab=qb}
C {lab_pin.sym} 1260 1600 0 0 {name=l174 lab=dec}
C {lab_pin.sym} 1300 1630 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1300 1600 0 0 {name=l176 lab=vdd}
C {pmos_lvt.sym} 0 1800 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=rstb}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l180 lab=vdd}
T {rstb low: dec = slow} 45 1745 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 1800 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 1770 0 0 {name=l181 lab=qb}
C {lab_pin.sym} 300 1800 0 0 {name=l182 lab=onq}
C {lab_pin.sym} 340 1830 0 0 {name=l183 lab=l2}
C {lab_pin.sym} 340 1800 0 0 {name=l184 lab=vss}
C {nmos_lvt.sym} 640 1800 0 0 {name=N44 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 1770 0 0 {name=l185 lab=l2}
C {lab_pin.sym} 620 1800 0 0 {name=l186 lab=dec}
C {lab_pin.sym} 660 1830 0 0 {name=l187 lab=l3}
C {lab_pin.sym} 660 1800 0 0 {name=l188 lab=vss}
C {nmos_lvt.sym} 960 1800 0 0 {name=N45 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 1770 0 0 {name=l189 lab=l3}
C {lab_pin.sym} 940 1800 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 980 1830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l192 lab=vss}
T {wire loads} -40 2040 0 0 0.25 0.25 {}
C {cap.sym} 0 2100 0 0 {name=Cw1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2070 0 0 {name=l193 lab=trimb}
C {lab_pin.sym} 0 2130 0 0 {name=l194 lab=vss}
C {cap.sym} 120 2100 0 0 {name=Cw2 value=0.15f*wire_scale}
C {lab_pin.sym} 120 2070 0 0 {name=l195 lab=trim}
C {lab_pin.sym} 120 2130 0 0 {name=l196 lab=vss}
C {cap.sym} 240 2100 0 0 {name=Cw3 value=0.15f*wire_scale}
C {lab_pin.sym} 240 2070 0 0 {name=l197 lab=o1}
C {lab_pin.sym} 240 2130 0 0 {name=l198 lab=vss}
C {cap.sym} 360 2100 0 0 {name=Cw4 value=0.15f*wire_scale}
C {lab_pin.sym} 360 2070 0 0 {name=l199 lab=ref}
C {lab_pin.sym} 360 2130 0 0 {name=l200 lab=vss}
C {cap.sym} 480 2100 0 0 {name=Cw5 value=0.15f*wire_scale}
C {lab_pin.sym} 480 2070 0 0 {name=l201 lab=clkb}
C {lab_pin.sym} 480 2130 0 0 {name=l202 lab=vss}
C {cap.sym} 600 2100 0 0 {name=Cw6 value=0.15f*wire_scale}
C {lab_pin.sym} 600 2070 0 0 {name=l203 lab=done}
C {lab_pin.sym} 600 2130 0 0 {name=l204 lab=vss}
C {cap.sym} 720 2100 0 0 {name=Cw7 value=0.15f*wire_scale}
C {lab_pin.sym} 720 2070 0 0 {name=l205 lab=o2}
C {lab_pin.sym} 720 2130 0 0 {name=l206 lab=vss}
C {cap.sym} 840 2100 0 0 {name=Cw8 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2070 0 0 {name=l207 lab=clk}
C {lab_pin.sym} 840 2130 0 0 {name=l208 lab=vss}
C {cap.sym} 960 2100 0 0 {name=Cw9 value=0.15f*wire_scale}
C {lab_pin.sym} 960 2070 0 0 {name=l209 lab=tail}
C {lab_pin.sym} 960 2130 0 0 {name=l210 lab=vss}
C {cap.sym} 1080 2100 0 0 {name=Cw10 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 2070 0 0 {name=l211 lab=xp}
C {lab_pin.sym} 1080 2130 0 0 {name=l212 lab=vss}
C {cap.sym} 0 2220 0 0 {name=Cw11 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2190 0 0 {name=l213 lab=vp}
C {lab_pin.sym} 0 2250 0 0 {name=l214 lab=vss}
C {cap.sym} 120 2220 0 0 {name=Cw12 value=0.15f*wire_scale}
C {lab_pin.sym} 120 2190 0 0 {name=l215 lab=xn}
C {lab_pin.sym} 120 2250 0 0 {name=l216 lab=vss}
C {cap.sym} 240 2220 0 0 {name=Cw13 value=0.15f*wire_scale}
C {lab_pin.sym} 240 2190 0 0 {name=l217 lab=vn}
C {lab_pin.sym} 240 2250 0 0 {name=l218 lab=vss}
C {cap.sym} 360 2220 0 0 {name=Cw14 value=0.15f*wire_scale}
C {lab_pin.sym} 360 2190 0 0 {name=l219 lab=vtp}
C {lab_pin.sym} 360 2250 0 0 {name=l220 lab=vss}
C {cap.sym} 480 2220 0 0 {name=Cw15 value=0.15f*wire_scale}
C {lab_pin.sym} 480 2190 0 0 {name=l221 lab=vtn}
C {lab_pin.sym} 480 2250 0 0 {name=l222 lab=vss}
C {cap.sym} 600 2220 0 0 {name=Cw16 value=0.15f*wire_scale}
C {lab_pin.sym} 600 2190 0 0 {name=l223 lab=outp}
C {lab_pin.sym} 600 2250 0 0 {name=l224 lab=vss}
C {cap.sym} 720 2220 0 0 {name=Cw17 value=0.15f*wire_scale}
C {lab_pin.sym} 720 2190 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 720 2250 0 0 {name=l226 lab=vss}
C {cap.sym} 840 2220 0 0 {name=Cw18 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2190 0 0 {name=l227 lab=ts}
C {lab_pin.sym} 840 2250 0 0 {name=l228 lab=vss}
C {cap.sym} 960 2220 0 0 {name=Cw19 value=0.15f*wire_scale}
C {lab_pin.sym} 960 2190 0 0 {name=l229 lab=tu}
C {lab_pin.sym} 960 2250 0 0 {name=l230 lab=vss}
C {cap.sym} 1080 2220 0 0 {name=Cw20 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 2190 0 0 {name=l231 lab=t1}
C {lab_pin.sym} 1080 2250 0 0 {name=l232 lab=vss}
C {cap.sym} 0 2340 0 0 {name=Cw21 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2310 0 0 {name=l233 lab=rstb}
C {lab_pin.sym} 0 2370 0 0 {name=l234 lab=vss}
C {cap.sym} 120 2340 0 0 {name=Cw22 value=0.15f*wire_scale}
C {lab_pin.sym} 120 2310 0 0 {name=l235 lab=t3}
C {lab_pin.sym} 120 2370 0 0 {name=l236 lab=vss}
C {cap.sym} 240 2340 0 0 {name=Cw23 value=0.15f*wire_scale}
C {lab_pin.sym} 240 2310 0 0 {name=l237 lab=rst}
C {lab_pin.sym} 240 2370 0 0 {name=l238 lab=vss}
C {cap.sym} 360 2340 0 0 {name=Cw24 value=0.15f*wire_scale}
C {lab_pin.sym} 360 2310 0 0 {name=l239 lab=t2}
C {lab_pin.sym} 360 2370 0 0 {name=l240 lab=vss}
C {cap.sym} 480 2340 0 0 {name=Cw25 value=0.15f*wire_scale}
C {lab_pin.sym} 480 2310 0 0 {name=l241 lab=dec}
C {lab_pin.sym} 480 2370 0 0 {name=l242 lab=vss}
C {cap.sym} 600 2340 0 0 {name=Cw26 value=0.15f*wire_scale}
C {lab_pin.sym} 600 2310 0 0 {name=l243 lab=qb}
C {lab_pin.sym} 600 2370 0 0 {name=l244 lab=vss}
C {cap.sym} 720 2340 0 0 {name=Cw27 value=0.15f*wire_scale}
C {lab_pin.sym} 720 2310 0 0 {name=l245 lab=l1}
C {lab_pin.sym} 720 2370 0 0 {name=l246 lab=vss}
C {cap.sym} 840 2340 0 0 {name=Cw28 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2310 0 0 {name=l247 lab=l2}
C {lab_pin.sym} 840 2370 0 0 {name=l248 lab=vss}
C {cap.sym} 960 2340 0 0 {name=Cw29 value=0.15f*wire_scale}
C {lab_pin.sym} 960 2310 0 0 {name=l249 lab=l3}
C {lab_pin.sym} 960 2370 0 0 {name=l250 lab=vss}
T {output buffers: every load that holds a state sits behind them} 1600 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N46 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=lN46d lab=opb}
C {lab_pin.sym} 1580 0 0 0 {name=lN46g lab=outp}
C {lab_pin.sym} 1620 30 0 0 {name=lN46s lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=lN46b lab=vdd}
C {nmos_lvt.sym} 1920 0 0 0 {name=N47 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 -30 0 0 {name=lN47d lab=opb}
C {lab_pin.sym} 1900 0 0 0 {name=lN47g lab=outp}
C {lab_pin.sym} 1940 30 0 0 {name=lN47s lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=lN47b lab=vss}
C {pmos_lvt.sym} 1600 200 0 0 {name=N48 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=lN48d lab=opq}
C {lab_pin.sym} 1580 200 0 0 {name=lN48g lab=opb}
C {lab_pin.sym} 1620 230 0 0 {name=lN48s lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=lN48b lab=vdd}
C {nmos_lvt.sym} 1920 200 0 0 {name=N49 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 170 0 0 {name=lN49d lab=opq}
C {lab_pin.sym} 1900 200 0 0 {name=lN49g lab=opb}
C {lab_pin.sym} 1940 230 0 0 {name=lN49s lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=lN49b lab=vss}
C {pmos_lvt.sym} 1600 400 0 0 {name=N50 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=lN50d lab=onb}
C {lab_pin.sym} 1580 400 0 0 {name=lN50g lab=outn}
C {lab_pin.sym} 1620 430 0 0 {name=lN50s lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=lN50b lab=vdd}
C {nmos_lvt.sym} 1920 400 0 0 {name=N51 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 370 0 0 {name=lN51d lab=onb}
C {lab_pin.sym} 1900 400 0 0 {name=lN51g lab=outn}
C {lab_pin.sym} 1940 430 0 0 {name=lN51s lab=vss}
C {lab_pin.sym} 1940 400 0 0 {name=lN51b lab=vss}
C {pmos_lvt.sym} 1600 600 0 0 {name=N52 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=lN52d lab=onq}
C {lab_pin.sym} 1580 600 0 0 {name=lN52g lab=onb}
C {lab_pin.sym} 1620 630 0 0 {name=lN52s lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=lN52b lab=vdd}
C {nmos_lvt.sym} 1920 600 0 0 {name=N53 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 570 0 0 {name=lN53d lab=onq}
C {lab_pin.sym} 1900 600 0 0 {name=lN53g lab=onb}
C {lab_pin.sym} 1940 630 0 0 {name=lN53s lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=lN53b lab=vss}
C {cap.sym} 1200 2340 0 0 {name=Cw30 value=0.15f*wire_scale}
C {lab_pin.sym} 1200 2310 0 0 {name=lw30a lab=opb}
C {lab_pin.sym} 1200 2370 0 0 {name=lw30b lab=vss}
C {cap.sym} 1320 2340 0 0 {name=Cw31 value=0.15f*wire_scale}
C {lab_pin.sym} 1320 2310 0 0 {name=lw31a lab=opq}
C {lab_pin.sym} 1320 2370 0 0 {name=lw31b lab=vss}
C {cap.sym} 1440 2340 0 0 {name=Cw32 value=0.15f*wire_scale}
C {lab_pin.sym} 1440 2310 0 0 {name=lw32a lab=onb}
C {lab_pin.sym} 1440 2370 0 0 {name=lw32b lab=vss}
C {cap.sym} 1560 2340 0 0 {name=Cw33 value=0.15f*wire_scale}
C {lab_pin.sym} 1560 2310 0 0 {name=lw33a lab=onq}
C {lab_pin.sym} 1560 2370 0 0 {name=lw33b lab=vss}
