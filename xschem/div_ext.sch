v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
div_ext.sch: range extension and feedback driver of the divider
---------------------------------------------------------------------------} -40 -460 0 0 0.3 0.3 {}
T {mod3_ext = mod3 or not n4. With n4 low the fourth cell drops out of the chain} -40 -380 0 0 0.22 0.22 {}
T {and the third cell divides as the last one, giving N = 8 to 15.} -40 -355 0 0 0.22 0.22 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=mod3}
C {ipin.sym} 120 -240 0 0 {name=p2 lab=n4}
C {opin.sym} 240 -240 0 0 {name=p3 lab=mod3_ext}
C {ipin.sym} 360 -240 0 0 {name=p4 lab=mod2}
C {opin.sym} 480 -240 0 0 {name=p5 lab=fb}
C {iopin.sym} 600 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -240 0 0 {name=p7 lab=vss}
T {extension gate} -40 -110 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mod3_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mod3}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {sampled a slow cell period later: 1 fin} 45 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=mod3_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=mod3}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=mod3_ext}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=mod3_b}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {pmos_lvt.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=mod3_ext}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=n4}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {nmos_lvt.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=mod3_ext}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=mod3_b}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=ext_down}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=ext_down}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=n4}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {feedback driver: fb rises as mod2 falls, once every N input cycles} -40 110 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 220 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=fb_1}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=mod2}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {1 fin: a light load on the cell's 1-fin modout driver} 45 165 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 220 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 190 0 0 {name=l29 lab=fb_1}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=mod2}
C {lab_pin.sym} 340 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=vss}
C {pmos_lvt.sym} 640 220 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 660 190 0 0 {name=l33 lab=fb_2}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=fb_1}
C {lab_pin.sym} 660 250 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 660 220 0 0 {name=l36 lab=vdd}
T {2 fins: a fanout of about three each way} 685 165 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 960 220 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 190 0 0 {name=l37 lab=fb_2}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=fb_1}
C {lab_pin.sym} 980 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 220 0 0 {name=l40 lab=vss}
C {pmos_lvt.sym} 1280 220 0 0 {name=N11 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1300 190 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=fb_2}
C {lab_pin.sym} 1300 250 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1300 220 0 0 {name=l44 lab=vdd}
T {6 and 4 fins: fb's rising edge into about 4.5 fF at doubled wires, as sharp as ref's} 1325 165 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1600 220 0 0 {name=N12 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 190 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=fb_2}
C {lab_pin.sym} 1620 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l48 lab=vss}
T {wire load on every net} -40 390 0 0 0.2 0.2 {}
C {cap.sym} 0 460 0 0 {name=C1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 430 0 0 {name=l49 lab=mod3}
C {lab_pin.sym} 0 490 0 0 {name=l50 lab=vss}
C {cap.sym} 160 460 0 0 {name=C2 value=0.15f*wire_scale}
C {lab_pin.sym} 160 430 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 160 490 0 0 {name=l52 lab=vss}
C {cap.sym} 320 460 0 0 {name=C3 value=0.15f*wire_scale}
C {lab_pin.sym} 320 430 0 0 {name=l53 lab=mod3_ext}
C {lab_pin.sym} 320 490 0 0 {name=l54 lab=vss}
C {cap.sym} 480 460 0 0 {name=C4 value=0.15f*wire_scale}
C {lab_pin.sym} 480 430 0 0 {name=l55 lab=mod2}
C {lab_pin.sym} 480 490 0 0 {name=l56 lab=vss}
C {cap.sym} 640 460 0 0 {name=C5 value=0.15f*wire_scale}
C {lab_pin.sym} 640 430 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 640 490 0 0 {name=l58 lab=vss}
C {cap.sym} 800 460 0 0 {name=C6 value=0.15f*wire_scale}
C {lab_pin.sym} 800 430 0 0 {name=l59 lab=mod3_b}
C {lab_pin.sym} 800 490 0 0 {name=l60 lab=vss}
C {cap.sym} 960 460 0 0 {name=C7 value=0.15f*wire_scale}
C {lab_pin.sym} 960 430 0 0 {name=l61 lab=ext_down}
C {lab_pin.sym} 960 490 0 0 {name=l62 lab=vss}
C {cap.sym} 1120 460 0 0 {name=C8 value=0.15f*wire_scale}
C {lab_pin.sym} 1120 430 0 0 {name=l149 lab=fb_1}
C {lab_pin.sym} 1120 490 0 0 {name=l150 lab=vss}
C {cap.sym} 1280 460 0 0 {name=C9 value=0.15f*wire_scale}
C {lab_pin.sym} 1280 430 0 0 {name=l151 lab=fb_2}
C {lab_pin.sym} 1280 490 0 0 {name=l152 lab=vss}
