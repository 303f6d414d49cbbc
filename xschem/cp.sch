v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {cp.sch: current-steering pump, 6-bit DAC, replica amplifier} 0 -230 0 0 0.3 0.3 {}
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
C {nmos_lvt.sym} 0 0 0 0 {name=Nb model=nmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {Iref of 10 uA over 8 fins: 1.25 uA a fin} 60 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 0 0 0 {name=Nm0 model=nmos_lvt nfin=1 l=80n}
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
C {nmos_lvt.sym} 1260 0 0 0 {name=Nm1 model=nmos_lvt nfin=2 l=80n}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=dac1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l16 lab=vss}
C {nmos_lvt.sym} 0 200 0 0 {name=Ns1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=dac1}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 420 200 0 0 {name=Nm2 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=dac2}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 2 0 {name=l24 lab=vss}
C {nmos_lvt.sym} 840 200 0 0 {name=Ns2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=dac2}
C {lab_pin.sym} 860 200 2 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 1260 200 0 0 {name=Nm3 model=nmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=dac3}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1280 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 2 0 {name=l32 lab=vss}
C {nmos_lvt.sym} 0 400 0 0 {name=Ns3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=c3}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=dac3}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 420 400 0 0 {name=Nm4 model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 440 370 0 0 {name=l37 lab=dac4}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 440 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l40 lab=vss}
C {nmos_lvt.sym} 840 400 0 0 {name=Ns4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=c4}
C {lab_pin.sym} 860 430 0 0 {name=l43 lab=dac4}
C {lab_pin.sym} 860 400 2 0 {name=l44 lab=vss}
C {nmos_lvt.sym} 1260 400 0 0 {name=Nm5 model=nmos_lvt nfin=32 l=80n}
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
C {pmos_lvt.sym} 420 600 0 0 {name=Npd model=pmos_lvt nfin=128 l=80n}
C {lab_pin.sym} 440 570 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 440 630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 440 600 2 0 {name=l56 lab=vdd}
T {80 nm mirrors: a 0.7 V supply leaves no room for cascodes} 480 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 600 0 0 {name=Npu model=pmos_lvt nfin=128 l=80n}
C {lab_pin.sym} 860 570 0 0 {name=l57 lab=psrc}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 860 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 600 2 0 {name=l60 lab=vdd}
T {up source, 1:1 with the code diode} 900 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 600 0 0 {name=Npm model=pmos_lvt nfin=128 l=80n}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 600 2 0 {name=l64 lab=vdd}
C {nmos_lvt.sym} 0 800 0 0 {name=Nnd model=nmos_lvt nfin=96 l=80n}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=ngate}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=vss}
C {nmos_lvt.sym} 420 800 0 0 {name=Nnu model=nmos_lvt nfin=96 l=80n}
C {lab_pin.sym} 440 770 0 0 {name=l69 lab=nsrc}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 440 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 440 800 2 0 {name=l72 lab=vss}
T {down source, 1:1 with its diode} 480 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 800 0 0 {name=Nsu model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 770 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=upb}
C {lab_pin.sym} 860 830 0 0 {name=l75 lab=psrc}
C {lab_pin.sym} 860 800 2 0 {name=l76 lab=vdd}
T {steering switches sized for a few tens of mV at 80 uA} 900 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 800 0 0 {name=Nsud model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 770 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=up}
C {lab_pin.sym} 1280 830 0 0 {name=l79 lab=psrc}
C {lab_pin.sym} 1280 800 2 0 {name=l80 lab=vdd}
C {nmos_lvt.sym} 0 1000 0 0 {name=Nsd model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=nsrc}
C {lab_pin.sym} 20 1000 2 0 {name=l84 lab=vss}
C {nmos_lvt.sym} 420 1000 0 0 {name=Nsdd model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 440 970 0 0 {name=l85 lab=dump}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 440 1030 0 0 {name=l87 lab=nsrc}
C {lab_pin.sym} 440 1000 2 0 {name=l88 lab=vss}
C {nmos_lvt.sym} 840 1000 0 0 {name=Nan1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=anl}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=vctrl}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=ant}
C {lab_pin.sym} 860 1000 2 0 {name=l92 lab=vss}
T {n pair works above about 0.3 V} 900 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 1000 0 0 {name=Nan2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 970 0 0 {name=l93 lab=dump}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=dump}
C {lab_pin.sym} 1280 1030 0 0 {name=l95 lab=ant}
C {lab_pin.sym} 1280 1000 2 0 {name=l96 lab=vss}
T {unity-gain follower: dump tracks vctrl} 1320 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=Nan3 model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=anl}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=anl}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l100 lab=vdd}
C {pmos_lvt.sym} 420 1200 0 0 {name=Nan4 model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 440 1170 0 0 {name=l101 lab=dump}
C {lab_pin.sym} 400 1200 0 0 {name=l102 lab=anl}
C {lab_pin.sym} 440 1230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 440 1200 2 0 {name=l104 lab=vdd}
C {nmos_lvt.sym} 840 1200 0 0 {name=Nan5 model=nmos_lvt nfin=48 l=80n}
C {lab_pin.sym} 860 1170 0 0 {name=l105 lab=ant}
C {lab_pin.sym} 820 1200 0 0 {name=l106 lab=ngate}
C {lab_pin.sym} 860 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 860 1200 2 0 {name=l108 lab=vss}
T {tails follow the code, so the follower's drive scales with Icp} 900 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 1200 0 0 {name=Nap1 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 1170 0 0 {name=l109 lab=apl}
C {lab_pin.sym} 1240 1200 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 1280 1230 0 0 {name=l111 lab=apt}
C {lab_pin.sym} 1280 1200 2 0 {name=l112 lab=vdd}
T {p pair works below about 0.4 V} 1320 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=Nap2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=dump}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=dump}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=apt}
C {lab_pin.sym} 20 1400 2 0 {name=l116 lab=vdd}
C {nmos_lvt.sym} 420 1400 0 0 {name=Nap3 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 440 1370 0 0 {name=l117 lab=apl}
C {lab_pin.sym} 400 1400 0 0 {name=l118 lab=apl}
C {lab_pin.sym} 440 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 440 1400 2 0 {name=l120 lab=vss}
C {nmos_lvt.sym} 840 1400 0 0 {name=Nap4 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 860 1370 0 0 {name=l121 lab=dump}
C {lab_pin.sym} 820 1400 0 0 {name=l122 lab=apl}
C {lab_pin.sym} 860 1430 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 860 1400 2 0 {name=l124 lab=vss}
C {pmos_lvt.sym} 1260 1400 0 0 {name=Nap5 model=pmos_lvt nfin=64 l=80n}
C {lab_pin.sym} 1280 1370 0 0 {name=l125 lab=apt}
C {lab_pin.sym} 1240 1400 0 0 {name=l126 lab=pgate}
C {lab_pin.sym} 1280 1430 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1280 1400 2 0 {name=l128 lab=vdd}
C {cap.sym} 0 1600 0 0 {name=Cd value=200f*cfac}
C {lab_pin.sym} 0 1570 0 0 {name=l129 lab=dump}
C {lab_pin.sym} 0 1630 0 0 {name=l130 lab=vss}
T {holds the dump node through long single-sided pulses} 60 1640 0 0 0.15 0.15 {}
C {cap.sym} 420 1600 0 0 {name=Cw_ibias value=0.15f*wire_scale}
C {lab_pin.sym} 420 1570 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 420 1630 0 0 {name=l132 lab=vss}
C {cap.sym} 840 1600 0 0 {name=Cw_dac0 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1570 0 0 {name=l133 lab=dac0}
C {lab_pin.sym} 840 1630 0 0 {name=l134 lab=vss}
C {cap.sym} 1260 1600 0 0 {name=Cw_pgate value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1570 0 0 {name=l135 lab=pgate}
C {lab_pin.sym} 1260 1630 0 0 {name=l136 lab=vss}
C {cap.sym} 0 1800 0 0 {name=Cw_c0 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1770 0 0 {name=l137 lab=c0}
C {lab_pin.sym} 0 1830 0 0 {name=l138 lab=vss}
C {cap.sym} 420 1800 0 0 {name=Cw_dac1 value=0.15f*wire_scale}
C {lab_pin.sym} 420 1770 0 0 {name=l139 lab=dac1}
C {lab_pin.sym} 420 1830 0 0 {name=l140 lab=vss}
C {cap.sym} 840 1800 0 0 {name=Cw_c1 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1770 0 0 {name=l141 lab=c1}
C {lab_pin.sym} 840 1830 0 0 {name=l142 lab=vss}
C {cap.sym} 1260 1800 0 0 {name=Cw_dac2 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1770 0 0 {name=l143 lab=dac2}
C {lab_pin.sym} 1260 1830 0 0 {name=l144 lab=vss}
C {cap.sym} 0 2000 0 0 {name=Cw_c2 value=0.15f*wire_scale}
C {lab_pin.sym} 0 1970 0 0 {name=l145 lab=c2}
C {lab_pin.sym} 0 2030 0 0 {name=l146 lab=vss}
C {cap.sym} 420 2000 0 0 {name=Cw_dac3 value=0.15f*wire_scale}
C {lab_pin.sym} 420 1970 0 0 {name=l147 lab=dac3}
C {lab_pin.sym} 420 2030 0 0 {name=l148 lab=vss}
C {cap.sym} 840 2000 0 0 {name=Cw_c3 value=0.15f*wire_scale}
C {lab_pin.sym} 840 1970 0 0 {name=l149 lab=c3}
C {lab_pin.sym} 840 2030 0 0 {name=l150 lab=vss}
C {cap.sym} 1260 2000 0 0 {name=Cw_dac4 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1970 0 0 {name=l151 lab=dac4}
C {lab_pin.sym} 1260 2030 0 0 {name=l152 lab=vss}
C {cap.sym} 0 2200 0 0 {name=Cw_c4 value=0.15f*wire_scale}
C {lab_pin.sym} 0 2170 0 0 {name=l153 lab=c4}
C {lab_pin.sym} 0 2230 0 0 {name=l154 lab=vss}
C {cap.sym} 420 2200 0 0 {name=Cw_dac5 value=0.15f*wire_scale}
C {lab_pin.sym} 420 2170 0 0 {name=l155 lab=dac5}
C {lab_pin.sym} 420 2230 0 0 {name=l156 lab=vss}
C {cap.sym} 840 2200 0 0 {name=Cw_c5 value=0.15f*wire_scale}
C {lab_pin.sym} 840 2170 0 0 {name=l157 lab=c5}
C {lab_pin.sym} 840 2230 0 0 {name=l158 lab=vss}
C {cap.sym} 1260 2200 0 0 {name=Cw_psrc value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2170 0 0 {name=l159 lab=psrc}
C {lab_pin.sym} 1260 2230 0 0 {name=l160 lab=vss}
C {cap.sym} 0 2400 0 0 {name=Cw_ngate value=0.15f*wire_scale}
C {lab_pin.sym} 0 2370 0 0 {name=l161 lab=ngate}
C {lab_pin.sym} 0 2430 0 0 {name=l162 lab=vss}
C {cap.sym} 420 2400 0 0 {name=Cw_nsrc value=0.15f*wire_scale}
C {lab_pin.sym} 420 2370 0 0 {name=l163 lab=nsrc}
C {lab_pin.sym} 420 2430 0 0 {name=l164 lab=vss}
C {cap.sym} 840 2400 0 0 {name=Cw_vctrl value=0.15f*wire_scale}
C {lab_pin.sym} 840 2370 0 0 {name=l165 lab=vctrl}
C {lab_pin.sym} 840 2430 0 0 {name=l166 lab=vss}
C {cap.sym} 1260 2400 0 0 {name=Cw_upb value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2370 0 0 {name=l167 lab=upb}
C {lab_pin.sym} 1260 2430 0 0 {name=l168 lab=vss}
C {cap.sym} 0 2600 0 0 {name=Cw_dump value=0.15f*wire_scale}
C {lab_pin.sym} 0 2570 0 0 {name=l169 lab=dump}
C {lab_pin.sym} 0 2630 0 0 {name=l170 lab=vss}
C {cap.sym} 420 2600 0 0 {name=Cw_up value=0.15f*wire_scale}
C {lab_pin.sym} 420 2570 0 0 {name=l171 lab=up}
C {lab_pin.sym} 420 2630 0 0 {name=l172 lab=vss}
C {cap.sym} 840 2600 0 0 {name=Cw_dn value=0.15f*wire_scale}
C {lab_pin.sym} 840 2570 0 0 {name=l173 lab=dn}
C {lab_pin.sym} 840 2630 0 0 {name=l174 lab=vss}
C {cap.sym} 1260 2600 0 0 {name=Cw_dnb value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2570 0 0 {name=l175 lab=dnb}
C {lab_pin.sym} 1260 2630 0 0 {name=l176 lab=vss}
C {cap.sym} 0 2800 0 0 {name=Cw_anl value=0.15f*wire_scale}
C {lab_pin.sym} 0 2770 0 0 {name=l177 lab=anl}
C {lab_pin.sym} 0 2830 0 0 {name=l178 lab=vss}
C {cap.sym} 420 2800 0 0 {name=Cw_ant value=0.15f*wire_scale}
C {lab_pin.sym} 420 2770 0 0 {name=l179 lab=ant}
C {lab_pin.sym} 420 2830 0 0 {name=l180 lab=vss}
C {cap.sym} 840 2800 0 0 {name=Cw_apl value=0.15f*wire_scale}
C {lab_pin.sym} 840 2770 0 0 {name=l181 lab=apl}
C {lab_pin.sym} 840 2830 0 0 {name=l182 lab=vss}
C {cap.sym} 1260 2800 0 0 {name=Cw_apt value=0.15f*wire_scale}
C {lab_pin.sym} 1260 2770 0 0 {name=l183 lab=apt}
C {lab_pin.sym} 1260 2830 0 0 {name=l184 lab=vss}
