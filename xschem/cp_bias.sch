v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {cp_bias.sch: supply-referred pump bias, 0.5 vdd over Rb} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=Rd1 value=200k*rfac}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=half}
T {half-supply divider} 60 40 0 0 0.15 0.15 {}
C {res.sym} 420 0 0 0 {name=Rd2 value=200k*rfac}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=half}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=vss}
C {res.sym} 840 0 0 0 {name=Rb value=35k*rfac}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=vss}
T {Rb: the filter's resistor type, so Icp R holds over rfac} 900 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 0 0 0 {name=Np1 model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1280 -30 0 0 {name=l7 lab=sense}
C {lab_pin.sym} 1240 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 1280 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1280 0 2 0 {name=l10 lab=vdd}
T {Iref into Rb} 1320 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 200 0 0 {name=Np2 model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 200 2 0 {name=l14 lab=vdd}
T {Iref out to the pump's 12-fin diode, unit current Iref/12} 60 240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 200 0 0 {name=Na1 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 440 170 0 0 {name=l15 lab=load}
C {lab_pin.sym} 400 200 0 0 {name=l16 lab=sense}
C {lab_pin.sym} 440 230 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 440 200 2 0 {name=l18 lab=vss}
C {nmos_lvt.sym} 840 200 0 0 {name=Na2 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 860 170 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=half}
C {lab_pin.sym} 860 230 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 860 200 2 0 {name=l22 lab=vss}
C {pmos_lvt.sym} 1260 200 0 0 {name=Na3 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 170 0 0 {name=l23 lab=load}
C {lab_pin.sym} 1240 200 0 0 {name=l24 lab=load}
C {lab_pin.sym} 1280 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 200 2 0 {name=l26 lab=vdd}
C {pmos_lvt.sym} 0 400 0 0 {name=Na4 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=gate}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=load}
C {lab_pin.sym} 20 430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l30 lab=vdd}
C {nmos_lvt.sym} 420 400 0 0 {name=Na5 model=nmos_lvt nfin=2 l=80n}
C {lab_pin.sym} 440 370 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 400 400 0 0 {name=l32 lab=half}
C {lab_pin.sym} 440 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l34 lab=vss}
T {tail biased from the divider: no start-up state} 480 440 0 0 0.15 0.15 {}
C {cap.sym} 840 400 0 0 {name=Cc value=1p*cfac}
C {lab_pin.sym} 840 370 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 840 430 0 0 {name=l36 lab=vdd}
T {dominant pole of the Rb loop} 900 440 0 0 0.15 0.15 {}
C {cap.sym} 1260 400 0 0 {name=Cw_half value=0.15f*wire_scale}
C {lab_pin.sym} 1260 370 0 0 {name=l37 lab=half}
C {lab_pin.sym} 1260 430 0 0 {name=l38 lab=vss}
C {cap.sym} 0 600 0 0 {name=Cw_sense value=0.15f*wire_scale}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=sense}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=vss}
C {cap.sym} 420 600 0 0 {name=Cw_gate value=0.15f*wire_scale}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 420 630 0 0 {name=l42 lab=vss}
C {cap.sym} 840 600 0 0 {name=Cw_ibias value=0.15f*wire_scale}
C {lab_pin.sym} 840 570 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 840 630 0 0 {name=l44 lab=vss}
C {cap.sym} 1260 600 0 0 {name=Cw_load value=0.15f*wire_scale}
C {lab_pin.sym} 1260 570 0 0 {name=l45 lab=load}
C {lab_pin.sym} 1260 630 0 0 {name=l46 lab=vss}
C {cap.sym} 0 800 0 0 {name=Cw_tail value=0.15f*wire_scale}
C {lab_pin.sym} 0 770 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=vss}
