v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {pfd.sch: tristate PFD with gate-built reset delay} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cp_en}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=Nu1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=utop}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {up flop: arm node precharged while ref is low} 60 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 0 0 0 {name=Nu2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=uarm}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=utop}
C {lab_pin.sym} 440 0 2 0 {name=l8 lab=vdd}
C {nmos_lvt.sym} 840 0 0 0 {name=Nu3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=uarm}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 2 0 {name=l12 lab=vss}
T {reset discharges the arm node} 900 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 0 0 0 {name=Nu4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=uset}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=uarm}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 2 0 {name=l16 lab=vdd}
T {holds the set node high once disarmed} 1320 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 200 0 0 {name=Nu5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=uset}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=ustk}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
T {clock device next to the set node, so the ref edge sees a discharged stack} 60 240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 200 0 0 {name=Nu6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=ustk}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=uarm}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 2 0 {name=l24 lab=vss}
C {pmos_lvt.sym} 840 200 0 0 {name=Nu7 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=up}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=uset}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 2 0 {name=l28 lab=vdd}
T {up drives the up dump switch, the upb inverter and the reset gate} 900 240 0 0 0.15 0.15 {}
T {6 and 3 fins for the 24-fin dump switch and 2 fF of wire at doubled loads} 900 260 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 200 0 0 {name=Nu8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=up}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=uset}
C {lab_pin.sym} 1280 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 2 0 {name=l32 lab=vss}
C {pmos_lvt.sym} 0 400 0 0 {name=Nu9 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=upb}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vdd}
T {upb lags up by one stage, so the up dump switch opens first} 60 440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 400 0 0 {name=Nu10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 370 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=up}
C {lab_pin.sym} 440 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l40 lab=vss}
C {pmos_lvt.sym} 840 400 0 0 {name=Nd1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=dtop}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 860 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 860 400 2 0 {name=l44 lab=vdd}
T {dn flop: arm node precharged while fb is low} 900 440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 400 0 0 {name=Nd2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 370 0 0 {name=l45 lab=darm}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 1280 430 0 0 {name=l47 lab=dtop}
C {lab_pin.sym} 1280 400 2 0 {name=l48 lab=vdd}
C {nmos_lvt.sym} 0 600 0 0 {name=Nd3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=darm}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l52 lab=vss}
T {reset discharges the arm node} 60 640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 600 0 0 {name=Nd4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 440 570 0 0 {name=l53 lab=dnb}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=darm}
C {lab_pin.sym} 440 630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 440 600 2 0 {name=l56 lab=vdd}
T {dnb is the set node itself: the down dump switch opens a stage before dn closes the down switch, the order of the up side} 480 640 0 0 0.15 0.15 {}
T {set stack of 4 fins for the 16-fin dump switch and the wire on dnb; at 2 fins the pump's gain near zero skew collapsed at ss with doubled wires} 480 660 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 600 0 0 {name=Nd5 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 570 0 0 {name=l57 lab=dnb}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 860 630 0 0 {name=l59 lab=dstk}
C {lab_pin.sym} 860 600 2 0 {name=l60 lab=vss}
T {clock device next to the set node, so the fb edge sees a discharged stack} 900 640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 600 0 0 {name=Nd6 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=dstk}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=darm}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 600 2 0 {name=l64 lab=vss}
C {pmos_lvt.sym} 0 800 0 0 {name=Nd7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=dnb}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=vdd}
T {dn drives the down switch and the reset gate} 60 840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 800 0 0 {name=Nd8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 770 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 440 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 440 800 2 0 {name=l72 lab=vss}
C {pmos_lvt.sym} 840 800 0 0 {name=Nr1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 770 0 0 {name=l73 lab=both}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=up}
C {lab_pin.sym} 860 830 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 860 800 2 0 {name=l76 lab=vdd}
T {reset path of two NAND stages: up and dn overlap for about 50 ps} 900 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 800 0 0 {name=Nr2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 770 0 0 {name=l77 lab=both}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1280 830 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1280 800 2 0 {name=l80 lab=vdd}
C {nmos_lvt.sym} 0 1000 0 0 {name=Nr3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=both}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=up}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=rstk}
C {lab_pin.sym} 20 1000 2 0 {name=l84 lab=vss}
C {nmos_lvt.sym} 420 1000 0 0 {name=Nr4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 970 0 0 {name=l85 lab=rstk}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 440 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 440 1000 2 0 {name=l88 lab=vss}
C {pmos_lvt.sym} 840 1000 0 0 {name=Nr9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=rst}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=both}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 860 1000 2 0 {name=l92 lab=vdd}
T {reset while both are high or cp_en is low} 900 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 1000 0 0 {name=Nr10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 970 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=cp_en}
C {lab_pin.sym} 1280 1030 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1280 1000 2 0 {name=l96 lab=vdd}
C {nmos_lvt.sym} 0 1200 0 0 {name=Nr11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=rst}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=both}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=rsten}
C {lab_pin.sym} 20 1200 2 0 {name=l100 lab=vss}
C {nmos_lvt.sym} 420 1200 0 0 {name=Nr12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1170 0 0 {name=l101 lab=rsten}
C {lab_pin.sym} 400 1200 0 0 {name=l102 lab=cp_en}
C {lab_pin.sym} 440 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 1200 2 0 {name=l104 lab=vss}
C {cap.sym} 840 1200 0 0 {name=Cw_utop value=0.15f*wire_scale}
C {lab_pin.sym} 840 1170 0 0 {name=l105 lab=utop}
C {lab_pin.sym} 840 1230 0 0 {name=l106 lab=vss}
C {cap.sym} 1260 1200 0 0 {name=Cw_rst value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1170 0 0 {name=l107 lab=rst}
C {lab_pin.sym} 1260 1230 0 0 {name=l108 lab=vss}
C {cap.sym} 0 1400 0 0 {name=Cw_uarm value=0.15f*wire_scale}
C {lab_pin.sym} 0 1370 0 0 {name=l109 lab=uarm}
C {lab_pin.sym} 0 1430 0 0 {name=l110 lab=vss}
C {cap.sym} 420 1400 0 0 {name=Cw_ref value=0.15f*wire_scale}
C {lab_pin.sym} 420 1370 0 0 {name=l111 lab=ref}
C {lab_pin.sym} 420 1430 0 0 {name=l112 lab=vss}
C {cap.sym} 840 1400 0 0 {name=Cw_uset value=0.15f*wire_scale}
C {lab_pin.sym} 840 1370 0 0 {name=l113 lab=uset}
C {lab_pin.sym} 840 1430 0 0 {name=l114 lab=vss}
C {cap.sym} 1260 1400 0 0 {name=Cw_ustk value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1370 0 0 {name=l115 lab=ustk}
C {lab_pin.sym} 1260 1430 0 0 {name=l116 lab=vss}
C {cap.sym} 0 1600 0 0 {name=Cw_up value=0.15f*wire_scale}
C {lab_pin.sym} 0 1570 0 0 {name=l117 lab=up}
C {lab_pin.sym} 0 1630 0 0 {name=l118 lab=vss}
C {cap.sym} 420 1600 0 0 {name=Cw_upb value=0.15f*wire_scale}
C {lab_pin.sym} 420 1570 0 0 {name=l119 lab=upb}
C {lab_pin.sym} 420 1630 0 0 {name=l120 lab=vss}
C {cap.sym} 840 1600 0 0 {name=Cw_dtop value=0.15f*wire_scale}
C {lab_pin.sym} 840 1570 0 0 {name=l121 lab=dtop}
C {lab_pin.sym} 840 1630 0 0 {name=l122 lab=vss}
C {cap.sym} 1260 1600 0 0 {name=Cw_darm value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1570 0 0 {name=l123 lab=darm}
C {lab_pin.sym} 1260 1630 0 0 {name=l124 lab=vss}
C {cap.sym} 0 1800 0 0 {name=Cw_fb value=0.15f*wire_scale}
C {lab_pin.sym} 0 1770 0 0 {name=l125 lab=fb}
C {lab_pin.sym} 0 1830 0 0 {name=l126 lab=vss}
C {cap.sym} 420 1800 0 0 {name=Cw_dnb value=0.15f*wire_scale}
C {lab_pin.sym} 420 1770 0 0 {name=l127 lab=dnb}
C {lab_pin.sym} 420 1830 0 0 {name=l128 lab=vss}
C {cap.sym} 840 1800 0 0 {name=Cw_dstk value=0.15f*wire_scale}
C {lab_pin.sym} 840 1770 0 0 {name=l129 lab=dstk}
C {lab_pin.sym} 840 1830 0 0 {name=l130 lab=vss}
C {cap.sym} 1260 1800 0 0 {name=Cw_dn value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1770 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 1260 1830 0 0 {name=l132 lab=vss}
C {cap.sym} 0 2000 0 0 {name=Cw_both value=0.15f*wire_scale}
C {lab_pin.sym} 0 1970 0 0 {name=l133 lab=both}
C {lab_pin.sym} 0 2030 0 0 {name=l134 lab=vss}
C {cap.sym} 420 2000 0 0 {name=Cw_rstk value=0.15f*wire_scale}
C {lab_pin.sym} 420 1970 0 0 {name=l135 lab=rstk}
C {lab_pin.sym} 420 2030 0 0 {name=l136 lab=vss}
C {cap.sym} 840 2000 0 0 {name=Cw_cp_en value=0.15f*wire_scale}
C {lab_pin.sym} 840 1970 0 0 {name=l137 lab=cp_en}
C {lab_pin.sym} 840 2030 0 0 {name=l138 lab=vss}
C {cap.sym} 1260 2000 0 0 {name=Cw_rsten value=0.15f*wire_scale}
C {lab_pin.sym} 1260 1970 0 0 {name=l139 lab=rsten}
C {lab_pin.sym} 1260 2030 0 0 {name=l140 lab=vss}
