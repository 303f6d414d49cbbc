v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {preset.sch: control voltage preset ladder and switches} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=c1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hold}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=Ni1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {hold inverter drives the header and the p switches} 60 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 0 0 0 {name=Ni2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 840 0 0 0 {name=Ni3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=sel0b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 2 0 {name=l12 lab=vdd}
C {nmos_lvt.sym} 1260 0 0 0 {name=Ni4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=sel0b}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l16 lab=vss}
C {pmos_lvt.sym} 0 200 0 0 {name=Ni5 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=sel1b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vdd}
C {nmos_lvt.sym} 420 200 0 0 {name=Ni6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=sel1b}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 2 0 {name=l24 lab=vss}
C {pmos_lvt.sym} 840 200 0 0 {name=Nh model=pmos_lvt nfin=700 l=20n}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=top}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=holdb}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 2 0 {name=l28 lab=vdd}
T {header and footer cut the ladder current. Their 10 ohm (tt) is taken out of the end segments} 900 240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 200 0 0 {name=Nf model=nmos_lvt nfin=512 l=20n}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=bot}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 1280 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 2 0 {name=l32 lab=vss}
C {res.sym} 0 400 0 0 {name=R1 value=410*rfac}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=bot}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=t35}
T {1.2 kohm ladder, taps at 0.35, 0.5, 0.6 and 0.65 vdd: C1 settles in under 40 ns} 60 440 0 0 0.15 0.15 {}
C {res.sym} 420 400 0 0 {name=R2 value=180*rfac}
C {lab_pin.sym} 420 370 0 0 {name=l35 lab=t35}
C {lab_pin.sym} 420 430 0 0 {name=l36 lab=t50}
C {res.sym} 840 400 0 0 {name=R3 value=120*rfac}
C {lab_pin.sym} 840 370 0 0 {name=l37 lab=t50}
C {lab_pin.sym} 840 430 0 0 {name=l38 lab=t60}
C {res.sym} 1260 400 0 0 {name=R4 value=60*rfac}
C {lab_pin.sym} 1260 370 0 0 {name=l39 lab=t60}
C {lab_pin.sym} 1260 430 0 0 {name=l40 lab=t65}
C {res.sym} 0 600 0 0 {name=R5 value=410*rfac}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=t65}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=top}
C {nmos_lvt.sym} 420 600 0 0 {name=Nl1 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 440 570 0 0 {name=l43 lab=low}
C {lab_pin.sym} 400 600 0 0 {name=l44 lab=sel0b}
C {lab_pin.sym} 440 630 0 0 {name=l45 lab=t35}
C {lab_pin.sym} 440 600 2 0 {name=l46 lab=vss}
T {low taps by n switches, sized with the ladder for the settling time} 480 640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 600 0 0 {name=Nl2 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 860 570 0 0 {name=l47 lab=low}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=sel0}
C {lab_pin.sym} 860 630 0 0 {name=l49 lab=t50}
C {lab_pin.sym} 860 600 2 0 {name=l50 lab=vss}
C {pmos_lvt.sym} 1260 600 0 0 {name=Nl3 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 1280 570 0 0 {name=l51 lab=high}
C {lab_pin.sym} 1240 600 0 0 {name=l52 lab=sel0}
C {lab_pin.sym} 1280 630 0 0 {name=l53 lab=t60}
C {lab_pin.sym} 1280 600 2 0 {name=l54 lab=vdd}
T {high pair by p switches} 1320 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 800 0 0 {name=Nl4 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l55 lab=high}
C {lab_pin.sym} -20 800 0 0 {name=l56 lab=sel0b}
C {lab_pin.sym} 20 830 0 0 {name=l57 lab=t65}
C {lab_pin.sym} 20 800 2 0 {name=l58 lab=vdd}
C {nmos_lvt.sym} 420 800 0 0 {name=Nl5 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 440 770 0 0 {name=l59 lab=tap}
C {lab_pin.sym} 400 800 0 0 {name=l60 lab=sel1b}
C {lab_pin.sym} 440 830 0 0 {name=l61 lab=low}
C {lab_pin.sym} 440 800 2 0 {name=l62 lab=vss}
C {pmos_lvt.sym} 840 800 0 0 {name=Nl6 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 860 770 0 0 {name=l63 lab=tap}
C {lab_pin.sym} 820 800 0 0 {name=l64 lab=sel1b}
C {lab_pin.sym} 860 830 0 0 {name=l65 lab=high}
C {lab_pin.sym} 860 800 2 0 {name=l66 lab=vdd}
C {nmos_lvt.sym} 1260 800 0 0 {name=No1 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 1280 770 0 0 {name=l67 lab=mv}
C {lab_pin.sym} 1240 800 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 1280 830 0 0 {name=l69 lab=tap}
C {lab_pin.sym} 1280 800 2 0 {name=l70 lab=vss}
T {output T-switches, inner half} 1320 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=No2 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l71 lab=mv}
C {lab_pin.sym} -20 1000 0 0 {name=l72 lab=holdb}
C {lab_pin.sym} 20 1030 0 0 {name=l73 lab=tap}
C {lab_pin.sym} 20 1000 2 0 {name=l74 lab=vdd}
C {nmos_lvt.sym} 420 1000 0 0 {name=No3 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 440 970 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 400 1000 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 440 1030 0 0 {name=l77 lab=mv}
C {lab_pin.sym} 440 1000 2 0 {name=l78 lab=vss}
T {outer half on vctrl} 480 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1000 0 0 {name=No4 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 860 970 0 0 {name=l79 lab=vctrl}
C {lab_pin.sym} 820 1000 0 0 {name=l80 lab=holdb}
C {lab_pin.sym} 860 1030 0 0 {name=l81 lab=mv}
C {lab_pin.sym} 860 1000 2 0 {name=l82 lab=vdd}
C {nmos_lvt.sym} 1260 1000 0 0 {name=No5 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 1280 970 0 0 {name=l83 lab=mc}
C {lab_pin.sym} 1240 1000 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 1280 1030 0 0 {name=l85 lab=tap}
C {lab_pin.sym} 1280 1000 2 0 {name=l86 lab=vss}
C {pmos_lvt.sym} 0 1200 0 0 {name=No6 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l87 lab=mc}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=holdb}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=tap}
C {lab_pin.sym} 20 1200 2 0 {name=l90 lab=vdd}
C {nmos_lvt.sym} 420 1200 0 0 {name=No7 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 440 1170 0 0 {name=l91 lab=c1}
C {lab_pin.sym} 400 1200 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 440 1230 0 0 {name=l93 lab=mc}
C {lab_pin.sym} 440 1200 2 0 {name=l94 lab=vss}
T {outer half on c1} 480 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1200 0 0 {name=No8 model=pmos_lvt nfin=192 l=20n}
C {lab_pin.sym} 860 1170 0 0 {name=l95 lab=c1}
C {lab_pin.sym} 820 1200 0 0 {name=l96 lab=holdb}
C {lab_pin.sym} 860 1230 0 0 {name=l97 lab=mc}
C {lab_pin.sym} 860 1200 2 0 {name=l98 lab=vdd}
C {nmos_lvt.sym} 1260 1200 0 0 {name=Ng1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1170 0 0 {name=l99 lab=mv}
C {lab_pin.sym} 1240 1200 0 0 {name=l100 lab=holdb}
C {lab_pin.sym} 1280 1230 0 0 {name=l101 lab=mid}
C {lab_pin.sym} 1280 1200 2 0 {name=l102 lab=vss}
T {with hold low the middle nodes sit at vdd/2, so the outer switches are reverse biased by 0.2 V or more over the lock window} 1320 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=Ng2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l103 lab=mv}
C {lab_pin.sym} -20 1400 0 0 {name=l104 lab=hold}
C {lab_pin.sym} 20 1430 0 0 {name=l105 lab=mid}
C {lab_pin.sym} 20 1400 2 0 {name=l106 lab=vdd}
C {nmos_lvt.sym} 420 1400 0 0 {name=Ng3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1370 0 0 {name=l107 lab=mc}
C {lab_pin.sym} 400 1400 0 0 {name=l108 lab=holdb}
C {lab_pin.sym} 440 1430 0 0 {name=l109 lab=mid}
C {lab_pin.sym} 440 1400 2 0 {name=l110 lab=vss}
C {pmos_lvt.sym} 840 1400 0 0 {name=Ng4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1370 0 0 {name=l111 lab=mc}
C {lab_pin.sym} 820 1400 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 860 1430 0 0 {name=l113 lab=mid}
C {lab_pin.sym} 860 1400 2 0 {name=l114 lab=vdd}
C {res.sym} 1260 1400 0 0 {name=Rm1 value=100k*rfac}
C {lab_pin.sym} 1260 1370 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1260 1430 0 0 {name=l116 lab=mid}
T {half-supply divider: 3.5 uA, stiff against the nA that the inner switches leak} 1320 1440 0 0 0.15 0.15 {}
C {res.sym} 0 1600 0 0 {name=Rm2 value=100k*rfac}
C {lab_pin.sym} 0 1570 0 0 {name=l117 lab=mid}
C {lab_pin.sym} 0 1630 0 0 {name=l118 lab=vss}
C {cap.sym} 420 1600 0 0 {name=Cw_holdb value=0.15f*wire_scale}
C {lab_pin.sym} 420 1570 0 0 {name=l119 lab=holdb}
C {lab_pin.sym} 420 1630 0 0 {name=l120 lab=vss}
C {cap.sym} 840 1600 0 0 {name=Cw_hold value=0.15f*wire_scale}
C {lab_pin.sym} 840 1570 0 0 {name=l121 lab=hold}
C {lab_pin.sym} 840 1630 0 0 {name=l122 lab=vss}
C {cap.sym} 1260 1600 0 0 {name=Cw_sel0b value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1570 0 0 {name=l123 lab=sel0b}
C {lab_pin.sym} 1260 1630 0 0 {name=l124 lab=vss}
C {cap.sym} 0 1800 0 0 {name=Cw_sel0 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1770 0 0 {name=l125 lab=sel0}
C {lab_pin.sym} 0 1830 0 0 {name=l126 lab=vss}
C {cap.sym} 420 1800 0 0 {name=Cw_sel1b value=0.15f*wire_scale}
C {lab_pin.sym} 420 1770 0 0 {name=l127 lab=sel1b}
C {lab_pin.sym} 420 1830 0 0 {name=l128 lab=vss}
C {cap.sym} 840 1800 0 0 {name=Cw_sel1 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1770 0 0 {name=l129 lab=sel1}
C {lab_pin.sym} 840 1830 0 0 {name=l130 lab=vss}
C {cap.sym} 1260 1800 0 0 {name=Cw_top value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1770 0 0 {name=l131 lab=top}
C {lab_pin.sym} 1260 1830 0 0 {name=l132 lab=vss}
C {cap.sym} 0 2000 0 0 {name=Cw_bot value=0.15f*wire_scale}
C {lab_pin.sym} 0 1970 0 0 {name=l133 lab=bot}
C {lab_pin.sym} 0 2030 0 0 {name=l134 lab=vss}
C {cap.sym} 420 2000 0 0 {name=Cw_t35 value=0.15f*wire_scale}
C {lab_pin.sym} 420 1970 0 0 {name=l135 lab=t35}
C {lab_pin.sym} 420 2030 0 0 {name=l136 lab=vss}
C {cap.sym} 840 2000 0 0 {name=Cw_t50 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1970 0 0 {name=l137 lab=t50}
C {lab_pin.sym} 840 2030 0 0 {name=l138 lab=vss}
C {cap.sym} 1260 2000 0 0 {name=Cw_t60 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1970 0 0 {name=l139 lab=t60}
C {lab_pin.sym} 1260 2030 0 0 {name=l140 lab=vss}
C {cap.sym} 0 2200 0 0 {name=Cw_t65 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2170 0 0 {name=l141 lab=t65}
C {lab_pin.sym} 0 2230 0 0 {name=l142 lab=vss}
C {cap.sym} 420 2200 0 0 {name=Cw_low value=0.15f*wire_scale}
C {lab_pin.sym} 420 2170 0 0 {name=l143 lab=low}
C {lab_pin.sym} 420 2230 0 0 {name=l144 lab=vss}
C {cap.sym} 840 2200 0 0 {name=Cw_high value=0.15f*wire_scale}
C {lab_pin.sym} 840 2170 0 0 {name=l145 lab=high}
C {lab_pin.sym} 840 2230 0 0 {name=l146 lab=vss}
C {cap.sym} 1260 2200 0 0 {name=Cw_tap value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2170 0 0 {name=l147 lab=tap}
C {lab_pin.sym} 1260 2230 0 0 {name=l148 lab=vss}
C {cap.sym} 0 2400 0 0 {name=Cw_mv value=0.15f*wire_scale}
C {lab_pin.sym} 0 2370 0 0 {name=l149 lab=mv}
C {lab_pin.sym} 0 2430 0 0 {name=l150 lab=vss}
C {cap.sym} 420 2400 0 0 {name=Cw_vctrl value=0.15f*wire_scale}
C {lab_pin.sym} 420 2370 0 0 {name=l151 lab=vctrl}
C {lab_pin.sym} 420 2430 0 0 {name=l152 lab=vss}
C {cap.sym} 840 2400 0 0 {name=Cw_mc value=0.15f*wire_scale}
C {lab_pin.sym} 840 2370 0 0 {name=l153 lab=mc}
C {lab_pin.sym} 840 2430 0 0 {name=l154 lab=vss}
C {cap.sym} 1260 2400 0 0 {name=Cw_c1 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2370 0 0 {name=l155 lab=c1}
C {lab_pin.sym} 1260 2430 0 0 {name=l156 lab=vss}
C {cap.sym} 0 2600 0 0 {name=Cw_mid value=0.15f*wire_scale}
C {lab_pin.sym} 0 2570 0 0 {name=l157 lab=mid}
C {lab_pin.sym} 0 2630 0 0 {name=l158 lab=vss}
