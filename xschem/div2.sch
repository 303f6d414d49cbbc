v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
div2.sch: TSPC divide by two with clear and stop
---------------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {rst or stop high forces node a low, so out stays low from the next rising edge.} -40 -330 0 0 0.25 0.25 {}
T {Releasing them while in is high is clean: stage one stays off until in falls.} -40 -305 0 0 0.25 0.25 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=in}
C {ipin.sym} 120 -220 0 0 {name=p2 lab=rst}
C {ipin.sym} 240 -220 0 0 {name=p3 lab=stop}
C {opin.sym} 360 -220 0 0 {name=p4 lab=out}
C {opin.sym} 480 -220 0 0 {name=p5 lab=outb}
C {iopin.sym} 600 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -220 0 0 {name=p7 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clear cuts stage one} 45 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=stop}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {pmos_lvt.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {stage one: a = not out while in is low} 685 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=n3}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {nmos_lvt.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 0 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {clear} 45 145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 200 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=a}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=stop}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vss}
T {stop after one window} 365 145 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 640 200 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=b}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vdd}
T {stage two precharge} 685 145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 960 200 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 170 0 0 {name=l33 lab=b}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=n4}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 1280 200 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=n4}
C {lab_pin.sym} 1260 200 0 0 {name=l38 lab=in}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l40 lab=vss}
C {pmos_lvt.sym} 0 400 0 0 {name=N11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=b}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {stage three} 45 345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 320 400 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 370 0 0 {name=l45 lab=out}
C {lab_pin.sym} 300 400 0 0 {name=l46 lab=in}
C {lab_pin.sym} 340 430 0 0 {name=l47 lab=n5}
C {lab_pin.sym} 340 400 0 0 {name=l48 lab=vss}
C {nmos_lvt.sym} 640 400 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 370 0 0 {name=l49 lab=n5}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=b}
C {lab_pin.sym} 660 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l52 lab=vss}
C {pmos_lvt.sym} 960 400 0 0 {name=N14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 370 0 0 {name=l53 lab=outb}
C {lab_pin.sym} 940 400 0 0 {name=l54 lab=out}
C {lab_pin.sym} 980 430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=vdd}
T {2 fins: drives the pump switch and the next cell} 1005 345 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 400 0 0 {name=N15 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1300 370 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 1260 400 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1300 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l60 lab=vss}
T {wire loads} -40 640 0 0 0.25 0.25 {}
C {cap.sym} 0 700 0 0 {name=Cw1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=vss}
C {cap.sym} 120 700 0 0 {name=Cw2 value=0.15f*wire_scale}
C {lab_pin.sym} 120 670 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 120 730 0 0 {name=l64 lab=vss}
C {cap.sym} 240 700 0 0 {name=Cw3 value=0.15f*wire_scale}
C {lab_pin.sym} 240 670 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 240 730 0 0 {name=l66 lab=vss}
C {cap.sym} 360 700 0 0 {name=Cw4 value=0.15f*wire_scale}
C {lab_pin.sym} 360 670 0 0 {name=l67 lab=stop}
C {lab_pin.sym} 360 730 0 0 {name=l68 lab=vss}
C {cap.sym} 480 700 0 0 {name=Cw5 value=0.15f*wire_scale}
C {lab_pin.sym} 480 670 0 0 {name=l69 lab=n3}
C {lab_pin.sym} 480 730 0 0 {name=l70 lab=vss}
C {cap.sym} 600 700 0 0 {name=Cw6 value=0.15f*wire_scale}
C {lab_pin.sym} 600 670 0 0 {name=l71 lab=out}
C {lab_pin.sym} 600 730 0 0 {name=l72 lab=vss}
C {cap.sym} 720 700 0 0 {name=Cw7 value=0.15f*wire_scale}
C {lab_pin.sym} 720 670 0 0 {name=l73 lab=a}
C {lab_pin.sym} 720 730 0 0 {name=l74 lab=vss}
C {cap.sym} 840 700 0 0 {name=Cw8 value=0.15f*wire_scale}
C {lab_pin.sym} 840 670 0 0 {name=l75 lab=in}
C {lab_pin.sym} 840 730 0 0 {name=l76 lab=vss}
C {cap.sym} 960 700 0 0 {name=Cw9 value=0.15f*wire_scale}
C {lab_pin.sym} 960 670 0 0 {name=l77 lab=b}
C {lab_pin.sym} 960 730 0 0 {name=l78 lab=vss}
C {cap.sym} 1080 700 0 0 {name=Cw10 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 670 0 0 {name=l79 lab=n4}
C {lab_pin.sym} 1080 730 0 0 {name=l80 lab=vss}
C {cap.sym} 0 820 0 0 {name=Cw11 value=0.15f*wire_scale}
C {lab_pin.sym} 0 790 0 0 {name=l81 lab=n5}
C {lab_pin.sym} 0 850 0 0 {name=l82 lab=vss}
C {cap.sym} 120 820 0 0 {name=Cw12 value=0.15f*wire_scale}
C {lab_pin.sym} 120 790 0 0 {name=l83 lab=outb}
C {lab_pin.sym} 120 850 0 0 {name=l84 lab=vss}
