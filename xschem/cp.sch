v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {cp.sch: current-steering pump, 6-bit DAC, replica bias} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=c1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=c3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=c4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=c5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ibias}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=Nb model=nmos_lvt nfin=12 l=320n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {Iref of 10 uA over 12 fins: unit current Iref/12} 60 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 0 0 0 {name=Nm0 model=nmos_lvt nfin=1 l=320n}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=dac0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l8 lab=vss}
T {bit 0: one unit} 480 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 0 0 0 {name=Ns0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=c0}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=dac0}
C {lab_pin.sym} 860 0 2 0 {name=l12 lab=vss}
T {code switch as wide as its bit} 900 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=Nm1 model=nmos_lvt nfin=2 l=320n}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=dac1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l16 lab=vss}
C {nmos_lvt.sym} 0 200 0 0 {name=Ns1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=dac1}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 420 200 0 0 {name=Nm2 model=nmos_lvt nfin=4 l=320n}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=dac2}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 2 0 {name=l24 lab=vss}
C {nmos_lvt.sym} 840 200 0 0 {name=Ns2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=dac2}
C {lab_pin.sym} 860 200 2 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 1260 200 0 0 {name=Nm3 model=nmos_lvt nfin=8 l=320n}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=dac3}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1280 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 2 0 {name=l32 lab=vss}
C {nmos_lvt.sym} 0 400 0 0 {name=Ns3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=c3}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=dac3}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 420 400 0 0 {name=Nm4 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 440 370 0 0 {name=l37 lab=dac4}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 440 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l40 lab=vss}
C {nmos_lvt.sym} 840 400 0 0 {name=Ns4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=c4}
C {lab_pin.sym} 860 430 0 0 {name=l43 lab=dac4}
C {lab_pin.sym} 860 400 2 0 {name=l44 lab=vss}
C {nmos_lvt.sym} 1260 400 0 0 {name=Nm5 model=nmos_lvt nfin=32 l=320n}
C {lab_pin.sym} 1280 370 0 0 {name=l45 lab=dac5}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1280 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1280 400 2 0 {name=l48 lab=vss}
T {bit 5: 32 units} 1320 440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 600 0 0 {name=Ns5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=c5}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=dac5}
C {lab_pin.sym} 20 600 2 0 {name=l52 lab=vss}
C {pmos_lvt.sym} 420 600 0 0 {name=Npd model=pmos_lvt nfin=128 l=320n}
C {lab_pin.sym} 440 570 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 440 630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 440 600 2 0 {name=l56 lab=vdd}
T {320 nm mirrors: Icp within 6% of the code times Iref/12 at 0.5 vdd (pfdcp bench, codes 7 to 63, tt and ss, schematic)} 480 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 600 0 0 {name=Npu model=pmos_lvt nfin=128 l=320n}
C {lab_pin.sym} 860 570 0 0 {name=l57 lab=psrc}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 860 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 600 2 0 {name=l60 lab=vdd}
T {up source, 1:1 with the code diode} 900 640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 600 0 0 {name=Nnu model=nmos_lvt nfin=96 l=80n}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=nsrc}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=ngate}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 600 2 0 {name=l64 lab=vss}
T {down source, gate driven by the replica amplifier} 1320 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 800 0 0 {name=Nsu model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=psrc}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=vdd}
T {steering switches sized for a few tens of mV at 50 uA} 60 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 800 0 0 {name=Nsud model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 770 0 0 {name=l69 lab=dump}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=up}
C {lab_pin.sym} 440 830 0 0 {name=l71 lab=psrc}
C {lab_pin.sym} 440 800 2 0 {name=l72 lab=vdd}
C {nmos_lvt.sym} 840 800 0 0 {name=Nsd model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 770 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 860 830 0 0 {name=l75 lab=nsrc}
C {lab_pin.sym} 860 800 2 0 {name=l76 lab=vss}
C {nmos_lvt.sym} 1260 800 0 0 {name=Nsdd model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 770 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 1280 830 0 0 {name=l79 lab=nsrc}
C {lab_pin.sym} 1280 800 2 0 {name=l80 lab=vss}
C {pmos_lvt.sym} 0 1000 0 0 {name=Npr model=pmos_lvt nfin=32 l=320n}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=psr}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 2 0 {name=l84 lab=vdd}
T {replica branch: a quarter of the main sources, switches held on} 60 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1000 0 0 {name=Nsur model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 440 970 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 440 1030 0 0 {name=l87 lab=psr}
C {lab_pin.sym} 440 1000 2 0 {name=l88 lab=vdd}
C {nmos_lvt.sym} 840 1000 0 0 {name=Nsdr model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=rep}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=nsr}
C {lab_pin.sym} 860 1000 2 0 {name=l92 lab=vss}
C {nmos_lvt.sym} 1260 1000 0 0 {name=Nnr model=nmos_lvt nfin=24 l=80n}
C {lab_pin.sym} 1280 970 0 0 {name=l93 lab=nsr}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=ngate}
C {lab_pin.sym} 1280 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1280 1000 2 0 {name=l96 lab=vss}
C {cap.sym} 0 1200 0 0 {name=Cc value=100f*cfac}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=ngate}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=ccz}
T {Miller capacitor across the replica down source: loop unity gain 40 to 270 MHz, margin 63 degrees or more (AC, codes 7 and 63, tt ss ff, schematic)} 60 1240 0 0 0.15 0.15 {}
C {res.sym} 420 1200 0 0 {name=Rz value=15k*rfac}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=ccz}
C {lab_pin.sym} 420 1230 0 0 {name=l100 lab=rep}
T {series resistor for phase margin at code 7} 480 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 1200 0 0 {name=Nab1 model=nmos_lvt nfin=2 l=320n}
C {lab_pin.sym} 860 1170 0 0 {name=l101 lab=apb}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 860 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 860 1200 2 0 {name=l104 lab=vss}
T {amplifier tails fixed at Iref/6, independent of the code} 900 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 1200 0 0 {name=Nab2 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1170 0 0 {name=l105 lab=apb}
C {lab_pin.sym} 1240 1200 0 0 {name=l106 lab=apb}
C {lab_pin.sym} 1280 1230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 1200 2 0 {name=l108 lab=vdd}
C {nmos_lvt.sym} 0 1400 0 0 {name=Nra1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 1370 0 0 {name=l109 lab=ral}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=rep}
C {lab_pin.sym} 20 1430 0 0 {name=l111 lab=rant}
C {lab_pin.sym} 20 1400 2 0 {name=l112 lab=vss}
T {n pair works above about 0.3 V} 60 1440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 1400 0 0 {name=Nra2 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 440 1370 0 0 {name=l113 lab=rbl}
C {lab_pin.sym} 400 1400 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} 440 1430 0 0 {name=l115 lab=rant}
C {lab_pin.sym} 440 1400 2 0 {name=l116 lab=vss}
C {nmos_lvt.sym} 840 1400 0 0 {name=Nra5 model=nmos_lvt nfin=2 l=320n}
C {lab_pin.sym} 860 1370 0 0 {name=l117 lab=rant}
C {lab_pin.sym} 820 1400 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 860 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 860 1400 2 0 {name=l120 lab=vss}
C {pmos_lvt.sym} 1260 1400 0 0 {name=Nra3 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1370 0 0 {name=l121 lab=ral}
C {lab_pin.sym} 1240 1400 0 0 {name=l122 lab=ral}
C {lab_pin.sym} 1280 1430 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 1400 2 0 {name=l124 lab=vdd}
C {pmos_lvt.sym} 0 1600 0 0 {name=Nra4 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 20 1570 0 0 {name=l125 lab=rbl}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=rbl}
C {lab_pin.sym} 20 1630 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1600 2 0 {name=l128 lab=vdd}
C {pmos_lvt.sym} 420 1600 0 0 {name=Nra6 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 440 1570 0 0 {name=l129 lab=ngate}
C {lab_pin.sym} 400 1600 0 0 {name=l130 lab=ral}
C {lab_pin.sym} 440 1630 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 440 1600 2 0 {name=l132 lab=vdd}
T {pair currents mirrored to ngate, so its swing does not follow vctrl} 480 1640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1600 0 0 {name=Nra7 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 860 1570 0 0 {name=l133 lab=rcm}
C {lab_pin.sym} 820 1600 0 0 {name=l134 lab=rbl}
C {lab_pin.sym} 860 1630 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1600 2 0 {name=l136 lab=vdd}
C {nmos_lvt.sym} 1260 1600 0 0 {name=Nra8 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1570 0 0 {name=l137 lab=rcm}
C {lab_pin.sym} 1240 1600 0 0 {name=l138 lab=rcm}
C {lab_pin.sym} 1280 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1280 1600 2 0 {name=l140 lab=vss}
C {nmos_lvt.sym} 0 1800 0 0 {name=Nra9 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 20 1770 0 0 {name=l141 lab=ngate}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=rcm}
C {lab_pin.sym} 20 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 1800 2 0 {name=l144 lab=vss}
C {pmos_lvt.sym} 420 1800 0 0 {name=Nrp1 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 440 1770 0 0 {name=l145 lab=rpl}
C {lab_pin.sym} 400 1800 0 0 {name=l146 lab=rep}
C {lab_pin.sym} 440 1830 0 0 {name=l147 lab=rpt}
C {lab_pin.sym} 440 1800 2 0 {name=l148 lab=vdd}
T {p pair works below about 0.4 V} 480 1840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1800 0 0 {name=Nrp2 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 860 1770 0 0 {name=l149 lab=rql}
C {lab_pin.sym} 820 1800 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 860 1830 0 0 {name=l151 lab=rpt}
C {lab_pin.sym} 860 1800 2 0 {name=l152 lab=vdd}
C {pmos_lvt.sym} 1260 1800 0 0 {name=Nrp5 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1770 0 0 {name=l153 lab=rpt}
C {lab_pin.sym} 1240 1800 0 0 {name=l154 lab=apb}
C {lab_pin.sym} 1280 1830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1280 1800 2 0 {name=l156 lab=vdd}
C {nmos_lvt.sym} 0 2000 0 0 {name=Nrp3 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 20 1970 0 0 {name=l157 lab=rpl}
C {lab_pin.sym} -20 2000 0 0 {name=l158 lab=rpl}
C {lab_pin.sym} 20 2030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 2000 2 0 {name=l160 lab=vss}
C {nmos_lvt.sym} 420 2000 0 0 {name=Nrp4 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 440 1970 0 0 {name=l161 lab=rql}
C {lab_pin.sym} 400 2000 0 0 {name=l162 lab=rql}
C {lab_pin.sym} 440 2030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 440 2000 2 0 {name=l164 lab=vss}
C {nmos_lvt.sym} 840 2000 0 0 {name=Nrp6 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 860 1970 0 0 {name=l165 lab=ngate}
C {lab_pin.sym} 820 2000 0 0 {name=l166 lab=rpl}
C {lab_pin.sym} 860 2030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 860 2000 2 0 {name=l168 lab=vss}
C {nmos_lvt.sym} 1260 2000 0 0 {name=Nrp7 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1970 0 0 {name=l169 lab=rpm}
C {lab_pin.sym} 1240 2000 0 0 {name=l170 lab=rql}
C {lab_pin.sym} 1280 2030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1280 2000 2 0 {name=l172 lab=vss}
C {pmos_lvt.sym} 0 2200 0 0 {name=Nrp8 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 20 2170 0 0 {name=l173 lab=rpm}
C {lab_pin.sym} -20 2200 0 0 {name=l174 lab=rpm}
C {lab_pin.sym} 20 2230 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2200 2 0 {name=l176 lab=vdd}
C {pmos_lvt.sym} 420 2200 0 0 {name=Nrp9 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 440 2170 0 0 {name=l177 lab=ngate}
C {lab_pin.sym} 400 2200 0 0 {name=l178 lab=rpm}
C {lab_pin.sym} 440 2230 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 440 2200 2 0 {name=l180 lab=vdd}
C {nmos_lvt.sym} 840 2200 0 0 {name=Nan1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 2170 0 0 {name=l181 lab=anl}
C {lab_pin.sym} 820 2200 0 0 {name=l182 lab=vctrl}
C {lab_pin.sym} 860 2230 0 0 {name=l183 lab=ant}
C {lab_pin.sym} 860 2200 2 0 {name=l184 lab=vss}
T {dump follower, n pair} 900 2240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 2200 0 0 {name=Nan2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 2170 0 0 {name=l185 lab=dump}
C {lab_pin.sym} 1240 2200 0 0 {name=l186 lab=dump}
C {lab_pin.sym} 1280 2230 0 0 {name=l187 lab=ant}
C {lab_pin.sym} 1280 2200 2 0 {name=l188 lab=vss}
T {unity-gain follower: dump tracks vctrl} 1320 2240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2400 0 0 {name=Nan3 model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 20 2370 0 0 {name=l189 lab=anl}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=anl}
C {lab_pin.sym} 20 2430 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 20 2400 2 0 {name=l192 lab=vdd}
C {pmos_lvt.sym} 420 2400 0 0 {name=Nan4 model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 440 2370 0 0 {name=l193 lab=dump}
C {lab_pin.sym} 400 2400 0 0 {name=l194 lab=anl}
C {lab_pin.sym} 440 2430 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 440 2400 2 0 {name=l196 lab=vdd}
C {nmos_lvt.sym} 840 2400 0 0 {name=Nan5 model=nmos_lvt nfin=48 l=80n}
C {lab_pin.sym} 860 2370 0 0 {name=l197 lab=ant}
C {lab_pin.sym} 820 2400 0 0 {name=l198 lab=ngate}
C {lab_pin.sym} 860 2430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 860 2400 2 0 {name=l200 lab=vss}
T {tails follow the code, so the follower's drive scales with Icp} 900 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 2400 0 0 {name=Nap1 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 2370 0 0 {name=l201 lab=apl}
C {lab_pin.sym} 1240 2400 0 0 {name=l202 lab=vctrl}
C {lab_pin.sym} 1280 2430 0 0 {name=l203 lab=apt}
C {lab_pin.sym} 1280 2400 2 0 {name=l204 lab=vdd}
T {dump follower, p pair} 1320 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2600 0 0 {name=Nap2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2570 0 0 {name=l205 lab=dump}
C {lab_pin.sym} -20 2600 0 0 {name=l206 lab=dump}
C {lab_pin.sym} 20 2630 0 0 {name=l207 lab=apt}
C {lab_pin.sym} 20 2600 2 0 {name=l208 lab=vdd}
C {nmos_lvt.sym} 420 2600 0 0 {name=Nap3 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 440 2570 0 0 {name=l209 lab=apl}
C {lab_pin.sym} 400 2600 0 0 {name=l210 lab=apl}
C {lab_pin.sym} 440 2630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 440 2600 2 0 {name=l212 lab=vss}
C {nmos_lvt.sym} 840 2600 0 0 {name=Nap4 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 860 2570 0 0 {name=l213 lab=dump}
C {lab_pin.sym} 820 2600 0 0 {name=l214 lab=apl}
C {lab_pin.sym} 860 2630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 860 2600 2 0 {name=l216 lab=vss}
C {pmos_lvt.sym} 1260 2600 0 0 {name=Nap5 model=pmos_lvt nfin=64 l=320n}
C {lab_pin.sym} 1280 2570 0 0 {name=l217 lab=apt}
C {lab_pin.sym} 1240 2600 0 0 {name=l218 lab=pgate}
C {lab_pin.sym} 1280 2630 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1280 2600 2 0 {name=l220 lab=vdd}
C {cap.sym} 0 2800 0 0 {name=Cd value=200f*cfac}
C {lab_pin.sym} 0 2770 0 0 {name=l221 lab=dump}
C {lab_pin.sym} 0 2830 0 0 {name=l222 lab=vss}
T {holds the dump node through long single-sided pulses} 60 2840 0 0 0.15 0.15 {}
C {cap.sym} 420 2800 0 0 {name=Cw_ibias value=0.15f*wire_scale}
C {lab_pin.sym} 420 2770 0 0 {name=l223 lab=ibias}
C {lab_pin.sym} 420 2830 0 0 {name=l224 lab=vss}
C {cap.sym} 840 2800 0 0 {name=Cw_dac0 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2770 0 0 {name=l225 lab=dac0}
C {lab_pin.sym} 840 2830 0 0 {name=l226 lab=vss}
C {cap.sym} 1260 2800 0 0 {name=Cw_pgate value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2770 0 0 {name=l227 lab=pgate}
C {lab_pin.sym} 1260 2830 0 0 {name=l228 lab=vss}
C {cap.sym} 0 3000 0 0 {name=Cw_c0 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2970 0 0 {name=l229 lab=c0}
C {lab_pin.sym} 0 3030 0 0 {name=l230 lab=vss}
C {cap.sym} 420 3000 0 0 {name=Cw_dac1 value=0.15f*wire_scale}
C {lab_pin.sym} 420 2970 0 0 {name=l231 lab=dac1}
C {lab_pin.sym} 420 3030 0 0 {name=l232 lab=vss}
C {cap.sym} 840 3000 0 0 {name=Cw_c1 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2970 0 0 {name=l233 lab=c1}
C {lab_pin.sym} 840 3030 0 0 {name=l234 lab=vss}
C {cap.sym} 1260 3000 0 0 {name=Cw_dac2 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2970 0 0 {name=l235 lab=dac2}
C {lab_pin.sym} 1260 3030 0 0 {name=l236 lab=vss}
C {cap.sym} 0 3200 0 0 {name=Cw_c2 value=0.15f*wire_scale}
C {lab_pin.sym} 0 3170 0 0 {name=l237 lab=c2}
C {lab_pin.sym} 0 3230 0 0 {name=l238 lab=vss}
C {cap.sym} 420 3200 0 0 {name=Cw_dac3 value=0.15f*wire_scale}
C {lab_pin.sym} 420 3170 0 0 {name=l239 lab=dac3}
C {lab_pin.sym} 420 3230 0 0 {name=l240 lab=vss}
C {cap.sym} 840 3200 0 0 {name=Cw_c3 value=0.15f*wire_scale}
C {lab_pin.sym} 840 3170 0 0 {name=l241 lab=c3}
C {lab_pin.sym} 840 3230 0 0 {name=l242 lab=vss}
C {cap.sym} 1260 3200 0 0 {name=Cw_dac4 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 3170 0 0 {name=l243 lab=dac4}
C {lab_pin.sym} 1260 3230 0 0 {name=l244 lab=vss}
C {cap.sym} 0 3400 0 0 {name=Cw_c4 value=0.15f*wire_scale}
C {lab_pin.sym} 0 3370 0 0 {name=l245 lab=c4}
C {lab_pin.sym} 0 3430 0 0 {name=l246 lab=vss}
C {cap.sym} 420 3400 0 0 {name=Cw_dac5 value=0.15f*wire_scale}
C {lab_pin.sym} 420 3370 0 0 {name=l247 lab=dac5}
C {lab_pin.sym} 420 3430 0 0 {name=l248 lab=vss}
C {cap.sym} 840 3400 0 0 {name=Cw_c5 value=0.15f*wire_scale}
C {lab_pin.sym} 840 3370 0 0 {name=l249 lab=c5}
C {lab_pin.sym} 840 3430 0 0 {name=l250 lab=vss}
C {cap.sym} 1260 3400 0 0 {name=Cw_psrc value=0.15f*wire_scale}
C {lab_pin.sym} 1260 3370 0 0 {name=l251 lab=psrc}
C {lab_pin.sym} 1260 3430 0 0 {name=l252 lab=vss}
C {cap.sym} 0 3600 0 0 {name=Cw_nsrc value=0.15f*wire_scale}
C {lab_pin.sym} 0 3570 0 0 {name=l253 lab=nsrc}
C {lab_pin.sym} 0 3630 0 0 {name=l254 lab=vss}
C {cap.sym} 420 3600 0 0 {name=Cw_ngate value=0.15f*wire_scale}
C {lab_pin.sym} 420 3570 0 0 {name=l255 lab=ngate}
C {lab_pin.sym} 420 3630 0 0 {name=l256 lab=vss}
C {cap.sym} 840 3600 0 0 {name=Cw_vctrl value=0.15f*wire_scale}
C {lab_pin.sym} 840 3570 0 0 {name=l257 lab=vctrl}
C {lab_pin.sym} 840 3630 0 0 {name=l258 lab=vss}
C {cap.sym} 1260 3600 0 0 {name=Cw_upb value=0.15f*wire_scale}
C {lab_pin.sym} 1260 3570 0 0 {name=l259 lab=upb}
C {lab_pin.sym} 1260 3630 0 0 {name=l260 lab=vss}
C {cap.sym} 0 3800 0 0 {name=Cw_dump value=0.15f*wire_scale}
C {lab_pin.sym} 0 3770 0 0 {name=l261 lab=dump}
C {lab_pin.sym} 0 3830 0 0 {name=l262 lab=vss}
C {cap.sym} 420 3800 0 0 {name=Cw_up value=0.15f*wire_scale}
C {lab_pin.sym} 420 3770 0 0 {name=l263 lab=up}
C {lab_pin.sym} 420 3830 0 0 {name=l264 lab=vss}
C {cap.sym} 840 3800 0 0 {name=Cw_dn value=0.15f*wire_scale}
C {lab_pin.sym} 840 3770 0 0 {name=l265 lab=dn}
C {lab_pin.sym} 840 3830 0 0 {name=l266 lab=vss}
C {cap.sym} 1260 3800 0 0 {name=Cw_dnb value=0.15f*wire_scale}
C {lab_pin.sym} 1260 3770 0 0 {name=l267 lab=dnb}
C {lab_pin.sym} 1260 3830 0 0 {name=l268 lab=vss}
C {cap.sym} 0 4000 0 0 {name=Cw_psr value=0.15f*wire_scale}
C {lab_pin.sym} 0 3970 0 0 {name=l269 lab=psr}
C {lab_pin.sym} 0 4030 0 0 {name=l270 lab=vss}
C {cap.sym} 420 4000 0 0 {name=Cw_rep value=0.15f*wire_scale}
C {lab_pin.sym} 420 3970 0 0 {name=l271 lab=rep}
C {lab_pin.sym} 420 4030 0 0 {name=l272 lab=vss}
C {cap.sym} 840 4000 0 0 {name=Cw_nsr value=0.15f*wire_scale}
C {lab_pin.sym} 840 3970 0 0 {name=l273 lab=nsr}
C {lab_pin.sym} 840 4030 0 0 {name=l274 lab=vss}
C {cap.sym} 1260 4000 0 0 {name=Cw_ccz value=0.15f*wire_scale}
C {lab_pin.sym} 1260 3970 0 0 {name=l275 lab=ccz}
C {lab_pin.sym} 1260 4030 0 0 {name=l276 lab=vss}
C {cap.sym} 0 4200 0 0 {name=Cw_apb value=0.15f*wire_scale}
C {lab_pin.sym} 0 4170 0 0 {name=l277 lab=apb}
C {lab_pin.sym} 0 4230 0 0 {name=l278 lab=vss}
C {cap.sym} 420 4200 0 0 {name=Cw_ral value=0.15f*wire_scale}
C {lab_pin.sym} 420 4170 0 0 {name=l279 lab=ral}
C {lab_pin.sym} 420 4230 0 0 {name=l280 lab=vss}
C {cap.sym} 840 4200 0 0 {name=Cw_rant value=0.15f*wire_scale}
C {lab_pin.sym} 840 4170 0 0 {name=l281 lab=rant}
C {lab_pin.sym} 840 4230 0 0 {name=l282 lab=vss}
C {cap.sym} 1260 4200 0 0 {name=Cw_rbl value=0.15f*wire_scale}
C {lab_pin.sym} 1260 4170 0 0 {name=l283 lab=rbl}
C {lab_pin.sym} 1260 4230 0 0 {name=l284 lab=vss}
C {cap.sym} 0 4400 0 0 {name=Cw_rcm value=0.15f*wire_scale}
C {lab_pin.sym} 0 4370 0 0 {name=l285 lab=rcm}
C {lab_pin.sym} 0 4430 0 0 {name=l286 lab=vss}
C {cap.sym} 420 4400 0 0 {name=Cw_rpl value=0.15f*wire_scale}
C {lab_pin.sym} 420 4370 0 0 {name=l287 lab=rpl}
C {lab_pin.sym} 420 4430 0 0 {name=l288 lab=vss}
C {cap.sym} 840 4400 0 0 {name=Cw_rpt value=0.15f*wire_scale}
C {lab_pin.sym} 840 4370 0 0 {name=l289 lab=rpt}
C {lab_pin.sym} 840 4430 0 0 {name=l290 lab=vss}
C {cap.sym} 1260 4400 0 0 {name=Cw_rql value=0.15f*wire_scale}
C {lab_pin.sym} 1260 4370 0 0 {name=l291 lab=rql}
C {lab_pin.sym} 1260 4430 0 0 {name=l292 lab=vss}
C {cap.sym} 0 4600 0 0 {name=Cw_rpm value=0.15f*wire_scale}
C {lab_pin.sym} 0 4570 0 0 {name=l293 lab=rpm}
C {lab_pin.sym} 0 4630 0 0 {name=l294 lab=vss}
C {cap.sym} 420 4600 0 0 {name=Cw_anl value=0.15f*wire_scale}
C {lab_pin.sym} 420 4570 0 0 {name=l295 lab=anl}
C {lab_pin.sym} 420 4630 0 0 {name=l296 lab=vss}
C {cap.sym} 840 4600 0 0 {name=Cw_ant value=0.15f*wire_scale}
C {lab_pin.sym} 840 4570 0 0 {name=l297 lab=ant}
C {lab_pin.sym} 840 4630 0 0 {name=l298 lab=vss}
C {cap.sym} 1260 4600 0 0 {name=Cw_apl value=0.15f*wire_scale}
C {lab_pin.sym} 1260 4570 0 0 {name=l299 lab=apl}
C {lab_pin.sym} 1260 4630 0 0 {name=l300 lab=vss}
C {cap.sym} 0 4800 0 0 {name=Cw_apt value=0.15f*wire_scale}
C {lab_pin.sym} 0 4770 0 0 {name=l301 lab=apt}
C {lab_pin.sym} 0 4830 0 0 {name=l302 lab=vss}
