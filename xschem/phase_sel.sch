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
T {In trim mode ref stands in for fb, so both windows are ref periods.} -40 -255 0 0 0.25 0.25 {}
T {ref passes an equal path, so both dividers see the same clock edges.} -40 -230 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=fbm}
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
C {ipin.sym} 1560 -220 0 0 {name=p14 lab=ref}
C {ipin.sym} 1680 -220 0 0 {name=p15 lab=trim}
C {opin.sym} 1800 -220 0 0 {name=p16 lab=fbm}
C {opin.sym} 1920 -220 0 0 {name=p17 lab=short}
C {opin.sym} 2040 -220 0 0 {name=p18 lab=rarm}
C {opin.sym} 2160 -220 0 0 {name=p19 lab=farm}
T {fb mux: fbm = trim ? ref : fb} 1965 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1920 0 0 0 {name=N34 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 -30 0 0 {name=lN34d lab=trimb}
C {lab_pin.sym} 1900 0 0 0 {name=lN34g lab=trim}
C {lab_pin.sym} 1940 30 0 0 {name=lN34s lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=lN34b lab=vdd}
C {nmos_lvt.sym} 2240 0 0 0 {name=N35 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 -30 0 0 {name=lN35d lab=trimb}
C {lab_pin.sym} 2220 0 0 0 {name=lN35g lab=trim}
C {lab_pin.sym} 2260 30 0 0 {name=lN35s lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=lN35b lab=vss}
C {pmos_lvt.sym} 1920 200 0 0 {name=N36 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 170 0 0 {name=lN36d lab=m1}
C {lab_pin.sym} 1900 200 0 0 {name=lN36g lab=ref}
C {lab_pin.sym} 1940 230 0 0 {name=lN36s lab=vdd}
C {lab_pin.sym} 1940 200 0 0 {name=lN36b lab=vdd}
C {pmos_lvt.sym} 2240 200 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 170 0 0 {name=lN37d lab=m1}
C {lab_pin.sym} 2220 200 0 0 {name=lN37g lab=trim}
C {lab_pin.sym} 2260 230 0 0 {name=lN37s lab=vdd}
C {lab_pin.sym} 2260 200 0 0 {name=lN37b lab=vdd}
C {nmos_lvt.sym} 2560 200 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 170 0 0 {name=lN38d lab=m1}
C {lab_pin.sym} 2540 200 0 0 {name=lN38g lab=ref}
C {lab_pin.sym} 2580 230 0 0 {name=lN38s lab=mx1}
C {lab_pin.sym} 2580 200 0 0 {name=lN38b lab=vss}
C {nmos_lvt.sym} 2880 200 0 0 {name=N39 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2900 170 0 0 {name=lN39d lab=mx1}
C {lab_pin.sym} 2860 200 0 0 {name=lN39g lab=trim}
C {lab_pin.sym} 2900 230 0 0 {name=lN39s lab=vss}
C {lab_pin.sym} 2900 200 0 0 {name=lN39b lab=vss}
C {pmos_lvt.sym} 1920 400 0 0 {name=N40 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 370 0 0 {name=lN40d lab=m2}
C {lab_pin.sym} 1900 400 0 0 {name=lN40g lab=fb}
C {lab_pin.sym} 1940 430 0 0 {name=lN40s lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=lN40b lab=vdd}
C {pmos_lvt.sym} 2240 400 0 0 {name=N41 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 370 0 0 {name=lN41d lab=m2}
C {lab_pin.sym} 2220 400 0 0 {name=lN41g lab=trimb}
C {lab_pin.sym} 2260 430 0 0 {name=lN41s lab=vdd}
C {lab_pin.sym} 2260 400 0 0 {name=lN41b lab=vdd}
C {nmos_lvt.sym} 2560 400 0 0 {name=N42 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 370 0 0 {name=lN42d lab=m2}
C {lab_pin.sym} 2540 400 0 0 {name=lN42g lab=fb}
C {lab_pin.sym} 2580 430 0 0 {name=lN42s lab=mx2}
C {lab_pin.sym} 2580 400 0 0 {name=lN42b lab=vss}
C {nmos_lvt.sym} 2880 400 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2900 370 0 0 {name=lN43d lab=mx2}
C {lab_pin.sym} 2860 400 0 0 {name=lN43g lab=trimb}
C {lab_pin.sym} 2900 430 0 0 {name=lN43s lab=vss}
C {lab_pin.sym} 2900 400 0 0 {name=lN43b lab=vss}
T {2 fins: clocks the fb divider} 1965 545 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1920 600 0 0 {name=N44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1940 570 0 0 {name=lN44d lab=fbm}
C {lab_pin.sym} 1900 600 0 0 {name=lN44g lab=m1}
C {lab_pin.sym} 1940 630 0 0 {name=lN44s lab=vdd}
C {lab_pin.sym} 1940 600 0 0 {name=lN44b lab=vdd}
C {pmos_lvt.sym} 2240 600 0 0 {name=N45 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2260 570 0 0 {name=lN45d lab=fbm}
C {lab_pin.sym} 2220 600 0 0 {name=lN45g lab=m2}
C {lab_pin.sym} 2260 630 0 0 {name=lN45s lab=vdd}
C {lab_pin.sym} 2260 600 0 0 {name=lN45b lab=vdd}
C {nmos_lvt.sym} 2560 600 0 0 {name=N46 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2580 570 0 0 {name=lN46d lab=fbm}
C {lab_pin.sym} 2540 600 0 0 {name=lN46g lab=m1}
C {lab_pin.sym} 2580 630 0 0 {name=lN46s lab=mx3}
C {lab_pin.sym} 2580 600 0 0 {name=lN46b lab=vss}
C {nmos_lvt.sym} 2880 600 0 0 {name=N47 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2900 570 0 0 {name=lN47d lab=mx3}
C {lab_pin.sym} 2860 600 0 0 {name=lN47g lab=m2}
C {lab_pin.sym} 2900 630 0 0 {name=lN47s lab=vss}
C {lab_pin.sym} 2900 600 0 0 {name=lN47b lab=vss}
T {input short in trim mode once both windows are done} 1965 745 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1920 800 0 0 {name=N48 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 770 0 0 {name=lN48d lab=sb}
C {lab_pin.sym} 1900 800 0 0 {name=lN48g lab=trim}
C {lab_pin.sym} 1940 830 0 0 {name=lN48s lab=vdd}
C {lab_pin.sym} 1940 800 0 0 {name=lN48b lab=vdd}
C {pmos_lvt.sym} 2240 800 0 0 {name=N49 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 770 0 0 {name=lN49d lab=sb}
C {lab_pin.sym} 2220 800 0 0 {name=lN49g lab=fdone}
C {lab_pin.sym} 2260 830 0 0 {name=lN49s lab=vdd}
C {lab_pin.sym} 2260 800 0 0 {name=lN49b lab=vdd}
C {nmos_lvt.sym} 2560 800 0 0 {name=N50 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 770 0 0 {name=lN50d lab=sb}
C {lab_pin.sym} 2540 800 0 0 {name=lN50g lab=trim}
C {lab_pin.sym} 2580 830 0 0 {name=lN50s lab=mx4}
C {lab_pin.sym} 2580 800 0 0 {name=lN50b lab=vss}
C {nmos_lvt.sym} 2880 800 0 0 {name=N51 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2900 770 0 0 {name=lN51d lab=mx4}
C {lab_pin.sym} 2860 800 0 0 {name=lN51g lab=fdone}
C {lab_pin.sym} 2900 830 0 0 {name=lN51s lab=vss}
C {lab_pin.sym} 2900 800 0 0 {name=lN51b lab=vss}
C {pmos_lvt.sym} 1920 1000 0 0 {name=N52 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 970 0 0 {name=lN52d lab=short}
C {lab_pin.sym} 1900 1000 0 0 {name=lN52g lab=sb}
C {lab_pin.sym} 1940 1030 0 0 {name=lN52s lab=vdd}
C {lab_pin.sym} 1940 1000 0 0 {name=lN52b lab=vdd}
C {nmos_lvt.sym} 2240 1000 0 0 {name=N53 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 970 0 0 {name=lN53d lab=short}
C {lab_pin.sym} 2220 1000 0 0 {name=lN53g lab=sb}
C {lab_pin.sym} 2260 1030 0 0 {name=lN53s lab=vss}
C {lab_pin.sym} 2260 1000 0 0 {name=lN53b lab=vss}
C {cap.sym} 1920 1740 0 0 {name=Cw30 value=0.15f*wire_scale}
C {lab_pin.sym} 1920 1710 0 0 {name=lCw30a lab=trimb}
C {lab_pin.sym} 1920 1770 0 0 {name=lCw30b lab=vss}
C {cap.sym} 2040 1740 0 0 {name=Cw31 value=0.15f*wire_scale}
C {lab_pin.sym} 2040 1710 0 0 {name=lCw31a lab=m1}
C {lab_pin.sym} 2040 1770 0 0 {name=lCw31b lab=vss}
C {cap.sym} 2160 1740 0 0 {name=Cw32 value=0.15f*wire_scale}
C {lab_pin.sym} 2160 1710 0 0 {name=lCw32a lab=m2}
C {lab_pin.sym} 2160 1770 0 0 {name=lCw32b lab=vss}
C {cap.sym} 2280 1740 0 0 {name=Cw33 value=0.15f*wire_scale}
C {lab_pin.sym} 2280 1710 0 0 {name=lCw33a lab=mx1}
C {lab_pin.sym} 2280 1770 0 0 {name=lCw33b lab=vss}
C {cap.sym} 2400 1740 0 0 {name=Cw34 value=0.15f*wire_scale}
C {lab_pin.sym} 2400 1710 0 0 {name=lCw34a lab=mx2}
C {lab_pin.sym} 2400 1770 0 0 {name=lCw34b lab=vss}
C {cap.sym} 2520 1740 0 0 {name=Cw35 value=0.15f*wire_scale}
C {lab_pin.sym} 2520 1710 0 0 {name=lCw35a lab=mx3}
C {lab_pin.sym} 2520 1770 0 0 {name=lCw35b lab=vss}
C {cap.sym} 2640 1740 0 0 {name=Cw36 value=0.15f*wire_scale}
C {lab_pin.sym} 2640 1710 0 0 {name=lCw36a lab=fbm}
C {lab_pin.sym} 2640 1770 0 0 {name=lCw36b lab=vss}
C {cap.sym} 2760 1740 0 0 {name=Cw37 value=0.15f*wire_scale}
C {lab_pin.sym} 2760 1710 0 0 {name=lCw37a lab=mx4}
C {lab_pin.sym} 2760 1770 0 0 {name=lCw37b lab=vss}
C {cap.sym} 2880 1740 0 0 {name=Cw38 value=0.15f*wire_scale}
C {lab_pin.sym} 2880 1710 0 0 {name=lCw38a lab=sb}
C {lab_pin.sym} 2880 1770 0 0 {name=lCw38b lab=vss}
C {cap.sym} 3000 1740 0 0 {name=Cw39 value=0.15f*wire_scale}
C {lab_pin.sym} 3000 1710 0 0 {name=lCw39a lab=short}
C {lab_pin.sym} 3000 1770 0 0 {name=lCw39b lab=vss}
C {opin.sym} 2280 -220 0 0 {name=p20 lab=refm}
T {ref through a copy of the fb path: refm = ref} 1965 1145 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1920 1200 0 0 {name=N54 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1170 0 0 {name=lN54d lab=k1}
C {lab_pin.sym} 1900 1200 0 0 {name=lN54g lab=vss}
C {lab_pin.sym} 1940 1230 0 0 {name=lN54s lab=vdd}
C {lab_pin.sym} 1940 1200 0 0 {name=lN54b lab=vdd}
C {pmos_lvt.sym} 2240 1200 0 0 {name=N55 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1170 0 0 {name=lN55d lab=k1}
C {lab_pin.sym} 2220 1200 0 0 {name=lN55g lab=vss}
C {lab_pin.sym} 2260 1230 0 0 {name=lN55s lab=vdd}
C {lab_pin.sym} 2260 1200 0 0 {name=lN55b lab=vdd}
C {nmos_lvt.sym} 2560 1200 0 0 {name=N56 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 1170 0 0 {name=lN56d lab=k1}
C {lab_pin.sym} 2540 1200 0 0 {name=lN56g lab=vss}
C {lab_pin.sym} 2580 1230 0 0 {name=lN56s lab=kx1}
C {lab_pin.sym} 2580 1200 0 0 {name=lN56b lab=vss}
C {nmos_lvt.sym} 2880 1200 0 0 {name=N57 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2900 1170 0 0 {name=lN57d lab=kx1}
C {lab_pin.sym} 2860 1200 0 0 {name=lN57g lab=vss}
C {lab_pin.sym} 2900 1230 0 0 {name=lN57s lab=vss}
C {lab_pin.sym} 2900 1200 0 0 {name=lN57b lab=vss}
C {pmos_lvt.sym} 1920 1400 0 0 {name=N58 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1370 0 0 {name=lN58d lab=k2}
C {lab_pin.sym} 1900 1400 0 0 {name=lN58g lab=ref}
C {lab_pin.sym} 1940 1430 0 0 {name=lN58s lab=vdd}
C {lab_pin.sym} 1940 1400 0 0 {name=lN58b lab=vdd}
C {pmos_lvt.sym} 2240 1400 0 0 {name=N59 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1370 0 0 {name=lN59d lab=k2}
C {lab_pin.sym} 2220 1400 0 0 {name=lN59g lab=vdd}
C {lab_pin.sym} 2260 1430 0 0 {name=lN59s lab=vdd}
C {lab_pin.sym} 2260 1400 0 0 {name=lN59b lab=vdd}
C {nmos_lvt.sym} 2560 1400 0 0 {name=N60 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 1370 0 0 {name=lN60d lab=k2}
C {lab_pin.sym} 2540 1400 0 0 {name=lN60g lab=ref}
C {lab_pin.sym} 2580 1430 0 0 {name=lN60s lab=kx2}
C {lab_pin.sym} 2580 1400 0 0 {name=lN60b lab=vss}
C {nmos_lvt.sym} 2880 1400 0 0 {name=N61 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2900 1370 0 0 {name=lN61d lab=kx2}
C {lab_pin.sym} 2860 1400 0 0 {name=lN61g lab=vdd}
C {lab_pin.sym} 2900 1430 0 0 {name=lN61s lab=vss}
C {lab_pin.sym} 2900 1400 0 0 {name=lN61b lab=vss}
C {pmos_lvt.sym} 1920 1600 0 0 {name=N62 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1940 1570 0 0 {name=lN62d lab=refm}
C {lab_pin.sym} 1900 1600 0 0 {name=lN62g lab=k1}
C {lab_pin.sym} 1940 1630 0 0 {name=lN62s lab=vdd}
C {lab_pin.sym} 1940 1600 0 0 {name=lN62b lab=vdd}
C {pmos_lvt.sym} 2240 1600 0 0 {name=N63 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2260 1570 0 0 {name=lN63d lab=refm}
C {lab_pin.sym} 2220 1600 0 0 {name=lN63g lab=k2}
C {lab_pin.sym} 2260 1630 0 0 {name=lN63s lab=vdd}
C {lab_pin.sym} 2260 1600 0 0 {name=lN63b lab=vdd}
C {nmos_lvt.sym} 2560 1600 0 0 {name=N64 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2580 1570 0 0 {name=lN64d lab=refm}
C {lab_pin.sym} 2540 1600 0 0 {name=lN64g lab=k1}
C {lab_pin.sym} 2580 1630 0 0 {name=lN64s lab=kx3}
C {lab_pin.sym} 2580 1600 0 0 {name=lN64b lab=vss}
C {nmos_lvt.sym} 2880 1600 0 0 {name=N65 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2900 1570 0 0 {name=lN65d lab=kx3}
C {lab_pin.sym} 2860 1600 0 0 {name=lN65g lab=k2}
C {lab_pin.sym} 2900 1630 0 0 {name=lN65s lab=vss}
C {lab_pin.sym} 2900 1600 0 0 {name=lN65b lab=vss}
T {load equal to the fb release device} 1965 1745 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1920 1800 0 0 {name=N66 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1770 0 0 {name=lN66d lab=vss}
C {lab_pin.sym} 1900 1800 0 0 {name=lN66g lab=refm}
C {lab_pin.sym} 1940 1830 0 0 {name=lN66s lab=vss}
C {lab_pin.sym} 1940 1800 0 0 {name=lN66b lab=vss}
C {cap.sym} 1920 1860 0 0 {name=Cw40 value=0.15f*wire_scale}
C {lab_pin.sym} 1920 1830 0 0 {name=lCw40a lab=k1}
C {lab_pin.sym} 1920 1890 0 0 {name=lCw40b lab=vss}
C {cap.sym} 2040 1860 0 0 {name=Cw41 value=0.15f*wire_scale}
C {lab_pin.sym} 2040 1830 0 0 {name=lCw41a lab=k2}
C {lab_pin.sym} 2040 1890 0 0 {name=lCw41b lab=vss}
C {cap.sym} 2160 1860 0 0 {name=Cw42 value=0.15f*wire_scale}
C {lab_pin.sym} 2160 1830 0 0 {name=lCw42a lab=kx1}
C {lab_pin.sym} 2160 1890 0 0 {name=lCw42b lab=vss}
C {cap.sym} 2280 1860 0 0 {name=Cw43 value=0.15f*wire_scale}
C {lab_pin.sym} 2280 1830 0 0 {name=lCw43a lab=kx2}
C {lab_pin.sym} 2280 1890 0 0 {name=lCw43b lab=vss}
C {cap.sym} 2400 1860 0 0 {name=Cw44 value=0.15f*wire_scale}
C {lab_pin.sym} 2400 1830 0 0 {name=lCw44a lab=kx3}
C {lab_pin.sym} 2400 1890 0 0 {name=lCw44b lab=vss}
C {cap.sym} 2520 1860 0 0 {name=Cw45 value=0.15f*wire_scale}
C {lab_pin.sym} 2520 1830 0 0 {name=lCw45a lab=refm}
C {lab_pin.sym} 2520 1890 0 0 {name=lCw45b lab=vss}
