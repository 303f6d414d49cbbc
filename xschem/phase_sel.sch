v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
phase_sel.sch: window order, fb start and done flags
---------------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {fhold releases the fb divider only while fb is high, so the fb window always starts} -40 -330 0 0 0.25 0.25 {}
T {on a whole fb edge at least half an fb period after the ref window has ended.} -40 -305 0 0 0.25 0.25 {}
T {The arm devices are long so that arming lags the falling window-low line.} -40 -280 0 0 0.25 0.25 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=run}
C {ipin.sym} 120 -220 0 0 {name=p2 lab=ref2}
C {ipin.sym} 240 -220 0 0 {name=p3 lab=ref2b}
C {ipin.sym} 360 -220 0 0 {name=p4 lab=fb}
C {ipin.sym} 480 -220 0 0 {name=p5 lab=fb2}
C {ipin.sym} 600 -220 0 0 {name=p6 lab=fb2b}
C {opin.sym} 720 -220 0 0 {name=p7 lab=runb}
C {opin.sym} 840 -220 0 0 {name=p8 lab=rdone}
C {opin.sym} 960 -220 0 0 {name=p9 lab=fhold}
C {opin.sym} 1080 -220 0 0 {name=p10 lab=fdone}
C {opin.sym} 1200 -220 0 0 {name=p11 lab=rstb}
C {iopin.sym} 1320 -220 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1440 -220 0 0 {name=p13 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=runb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=run}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {run inverter} 45 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=runb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=rarm}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=run}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {ref window: arm precharge} 685 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 960 0 0 0 {name=N4 model=nmos_lvt nfin=1 l=200n}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=rarm}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ref2}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {200n: arms about 40 ps after ref2b falls} 1005 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1280 0 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=rarmb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=rarm}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
C {nmos_lvt.sym} 0 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=rarmb}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=rarm}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
C {pmos_lvt.sym} 320 200 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=rfire}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=run}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vdd}
T {ref window: end detect} 365 145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 200 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=rfire}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=rarmb}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=r1}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vss}
C {nmos_lvt.sym} 960 200 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 170 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=ref2b}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=vss}
C {pmos_lvt.sym} 1280 200 0 0 {name=N10 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=rdone}
C {lab_pin.sym} 1260 200 0 0 {name=l38 lab=rfire}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l40 lab=vdd}
C {nmos_lvt.sym} 0 400 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=rdone}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=rfire}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
C {pmos_lvt.sym} 320 400 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 370 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 300 400 0 0 {name=l46 lab=run}
C {lab_pin.sym} 340 430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l48 lab=vdd}
T {decision reset until the ref window opens} 365 345 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 640 400 0 0 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 370 0 0 {name=l49 lab=rstb}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=rarm}
C {lab_pin.sym} 660 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l52 lab=vdd}
C {nmos_lvt.sym} 960 400 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 370 0 0 {name=l53 lab=rstb}
C {lab_pin.sym} 940 400 0 0 {name=l54 lab=run}
C {lab_pin.sym} 980 430 0 0 {name=l55 lab=r2}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=vss}
C {nmos_lvt.sym} 1280 400 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 370 0 0 {name=l57 lab=r2}
C {lab_pin.sym} 1260 400 0 0 {name=l58 lab=rarm}
C {lab_pin.sym} 1300 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l60 lab=vss}
C {pmos_lvt.sym} 0 600 0 0 {name=N16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=fhold}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=rdone}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vdd}
T {2 fins: overrides the keeper at run end} 45 545 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 600 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 570 0 0 {name=l65 lab=fhold}
C {lab_pin.sym} 300 600 0 0 {name=l66 lab=rdone}
C {lab_pin.sym} 340 630 0 0 {name=l67 lab=f1}
C {lab_pin.sym} 340 600 0 0 {name=l68 lab=vss}
T {release only while fb is high} 365 545 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 600 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 570 0 0 {name=l69 lab=f1}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 660 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l72 lab=vss}
C {pmos_lvt.sym} 960 600 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 570 0 0 {name=l73 lab=fgo}
C {lab_pin.sym} 940 600 0 0 {name=l74 lab=fhold}
C {lab_pin.sym} 980 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=vdd}
C {nmos_lvt.sym} 1280 600 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 570 0 0 {name=l77 lab=fgo}
C {lab_pin.sym} 1260 600 0 0 {name=l78 lab=fhold}
C {lab_pin.sym} 1300 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l80 lab=vss}
C {pmos_lvt.sym} 0 800 0 0 {name=N21 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=fhold}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=fgo}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {weak keeper resolves a release cut short by fb falling} 45 745 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 800 0 0 {name=N22 model=nmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 340 770 0 0 {name=l85 lab=fhold}
C {lab_pin.sym} 300 800 0 0 {name=l86 lab=fgo}
C {lab_pin.sym} 340 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l88 lab=vss}
C {pmos_lvt.sym} 640 800 0 0 {name=N23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 770 0 0 {name=l89 lab=farm}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=run}
C {lab_pin.sym} 660 830 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l92 lab=vdd}
T {fb window: arm precharge} 685 745 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 960 800 0 0 {name=N24 model=nmos_lvt nfin=1 l=200n}
C {lab_pin.sym} 980 770 0 0 {name=l93 lab=farm}
C {lab_pin.sym} 940 800 0 0 {name=l94 lab=fb2}
C {lab_pin.sym} 980 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l96 lab=vss}
T {matches N4} 1005 745 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1280 800 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 770 0 0 {name=l97 lab=farmb}
C {lab_pin.sym} 1260 800 0 0 {name=l98 lab=farm}
C {lab_pin.sym} 1300 830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l100 lab=vdd}
C {nmos_lvt.sym} 0 1000 0 0 {name=N26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=farmb}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=farm}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
C {pmos_lvt.sym} 320 1000 0 0 {name=N27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 970 0 0 {name=l105 lab=ffire}
C {lab_pin.sym} 300 1000 0 0 {name=l106 lab=run}
C {lab_pin.sym} 340 1030 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l108 lab=vdd}
T {fb window: end detect} 365 945 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 1000 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 970 0 0 {name=l109 lab=ffire}
C {lab_pin.sym} 620 1000 0 0 {name=l110 lab=farmb}
C {lab_pin.sym} 660 1030 0 0 {name=l111 lab=f2}
C {lab_pin.sym} 660 1000 0 0 {name=l112 lab=vss}
C {nmos_lvt.sym} 960 1000 0 0 {name=N29 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 970 0 0 {name=l113 lab=f2}
C {lab_pin.sym} 940 1000 0 0 {name=l114 lab=fb2b}
C {lab_pin.sym} 980 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l116 lab=vss}
C {pmos_lvt.sym} 1280 1000 0 0 {name=N30 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 970 0 0 {name=l117 lab=fdone}
C {lab_pin.sym} 1260 1000 0 0 {name=l118 lab=ffire}
C {lab_pin.sym} 1300 1030 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1300 1000 0 0 {name=l120 lab=vdd}
C {nmos_lvt.sym} 0 1200 0 0 {name=N31 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=fdone}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=ffire}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {wire loads} -40 1440 0 0 0.25 0.25 {}
C {cap.sym} 0 1500 0 0 {name=Cw1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1470 0 0 {name=l125 lab=runb}
C {lab_pin.sym} 0 1530 0 0 {name=l126 lab=vss}
C {cap.sym} 120 1500 0 0 {name=Cw2 value=0.15f*wire_scale}
C {lab_pin.sym} 120 1470 0 0 {name=l127 lab=run}
C {lab_pin.sym} 120 1530 0 0 {name=l128 lab=vss}
C {cap.sym} 240 1500 0 0 {name=Cw3 value=0.15f*wire_scale}
C {lab_pin.sym} 240 1470 0 0 {name=l129 lab=rarm}
C {lab_pin.sym} 240 1530 0 0 {name=l130 lab=vss}
C {cap.sym} 360 1500 0 0 {name=Cw4 value=0.15f*wire_scale}
C {lab_pin.sym} 360 1470 0 0 {name=l131 lab=ref2}
C {lab_pin.sym} 360 1530 0 0 {name=l132 lab=vss}
C {cap.sym} 480 1500 0 0 {name=Cw5 value=0.15f*wire_scale}
C {lab_pin.sym} 480 1470 0 0 {name=l133 lab=rarmb}
C {lab_pin.sym} 480 1530 0 0 {name=l134 lab=vss}
C {cap.sym} 600 1500 0 0 {name=Cw6 value=0.15f*wire_scale}
C {lab_pin.sym} 600 1470 0 0 {name=l135 lab=rfire}
C {lab_pin.sym} 600 1530 0 0 {name=l136 lab=vss}
C {cap.sym} 720 1500 0 0 {name=Cw7 value=0.15f*wire_scale}
C {lab_pin.sym} 720 1470 0 0 {name=l137 lab=r1}
C {lab_pin.sym} 720 1530 0 0 {name=l138 lab=vss}
C {cap.sym} 840 1500 0 0 {name=Cw8 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1470 0 0 {name=l139 lab=ref2b}
C {lab_pin.sym} 840 1530 0 0 {name=l140 lab=vss}
C {cap.sym} 960 1500 0 0 {name=Cw9 value=0.15f*wire_scale}
C {lab_pin.sym} 960 1470 0 0 {name=l141 lab=rdone}
C {lab_pin.sym} 960 1530 0 0 {name=l142 lab=vss}
C {cap.sym} 1080 1500 0 0 {name=Cw10 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 1470 0 0 {name=l143 lab=rstb}
C {lab_pin.sym} 1080 1530 0 0 {name=l144 lab=vss}
C {cap.sym} 0 1620 0 0 {name=Cw11 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1590 0 0 {name=l145 lab=r2}
C {lab_pin.sym} 0 1650 0 0 {name=l146 lab=vss}
C {cap.sym} 120 1620 0 0 {name=Cw12 value=0.15f*wire_scale}
C {lab_pin.sym} 120 1590 0 0 {name=l147 lab=fhold}
C {lab_pin.sym} 120 1650 0 0 {name=l148 lab=vss}
C {cap.sym} 240 1620 0 0 {name=Cw13 value=0.15f*wire_scale}
C {lab_pin.sym} 240 1590 0 0 {name=l149 lab=f1}
C {lab_pin.sym} 240 1650 0 0 {name=l150 lab=vss}
C {cap.sym} 360 1620 0 0 {name=Cw14 value=0.15f*wire_scale}
C {lab_pin.sym} 360 1590 0 0 {name=l151 lab=fb}
C {lab_pin.sym} 360 1650 0 0 {name=l152 lab=vss}
C {cap.sym} 480 1620 0 0 {name=Cw15 value=0.15f*wire_scale}
C {lab_pin.sym} 480 1590 0 0 {name=l153 lab=fgo}
C {lab_pin.sym} 480 1650 0 0 {name=l154 lab=vss}
C {cap.sym} 600 1620 0 0 {name=Cw16 value=0.15f*wire_scale}
C {lab_pin.sym} 600 1590 0 0 {name=l155 lab=farm}
C {lab_pin.sym} 600 1650 0 0 {name=l156 lab=vss}
C {cap.sym} 720 1620 0 0 {name=Cw17 value=0.15f*wire_scale}
C {lab_pin.sym} 720 1590 0 0 {name=l157 lab=fb2}
C {lab_pin.sym} 720 1650 0 0 {name=l158 lab=vss}
C {cap.sym} 840 1620 0 0 {name=Cw18 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1590 0 0 {name=l159 lab=farmb}
C {lab_pin.sym} 840 1650 0 0 {name=l160 lab=vss}
C {cap.sym} 960 1620 0 0 {name=Cw19 value=0.15f*wire_scale}
C {lab_pin.sym} 960 1590 0 0 {name=l161 lab=ffire}
C {lab_pin.sym} 960 1650 0 0 {name=l162 lab=vss}
C {cap.sym} 1080 1620 0 0 {name=Cw20 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 1590 0 0 {name=l163 lab=f2}
C {lab_pin.sym} 1080 1650 0 0 {name=l164 lab=vss}
C {cap.sym} 0 1740 0 0 {name=Cw21 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1710 0 0 {name=l165 lab=fb2b}
C {lab_pin.sym} 0 1770 0 0 {name=l166 lab=vss}
C {cap.sym} 120 1740 0 0 {name=Cw22 value=0.15f*wire_scale}
C {lab_pin.sym} 120 1710 0 0 {name=l167 lab=fdone}
C {lab_pin.sym} 120 1770 0 0 {name=l168 lab=vss}
T {keeper: an armed node leaks up within 40 ns at 110 C} 1645 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1600 0 0 0 {name=N32 model=nmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 1620 -30 0 0 {name=lN32d lab=rarm}
C {lab_pin.sym} 1580 0 0 0 {name=lN32g lab=rarmb}
C {lab_pin.sym} 1620 30 0 0 {name=lN32s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=lN32b lab=vss}
T {keeper} 1645 745 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1600 800 0 0 {name=N33 model=nmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 1620 770 0 0 {name=lN33d lab=farm}
C {lab_pin.sym} 1580 800 0 0 {name=lN33g lab=farmb}
C {lab_pin.sym} 1620 830 0 0 {name=lN33s lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=lN33b lab=vss}
