v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -330 0 0 0.3 0.3 {}
T {ring_start.sch: start-up override of one ring stage} 0 -300 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -270 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=start}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=out_p}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=out_n}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=start_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=start}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nmos_lvt.sym} 240 0 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=start_b}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=start}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {nmos_lvt.sym} 480 0 0 0 {name=N3 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=start}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {overrides the stage's pull-up} 460 50 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 0 0 0 {name=N4 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=start_b}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {overrides the starved pull-down} 700 50 0 0 0.15 0.15 {}
C {cap.sym} 0 300 0 0 {name=Cw_start value=0.15f*wire_scale}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=start}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {cap.sym} 240 300 0 0 {name=Cw_start_b value=0.15f*wire_scale}
C {lab_pin.sym} 240 270 0 0 {name=l19 lab=start_b}
C {lab_pin.sym} 240 330 0 0 {name=l20 lab=vss}
C {cap.sym} 480 300 0 0 {name=Cw_out_p value=0.15f*wire_scale}
C {lab_pin.sym} 480 270 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 480 330 0 0 {name=l22 lab=vss}
C {cap.sym} 720 300 0 0 {name=Cw_out_n value=0.15f*wire_scale}
C {lab_pin.sym} 720 270 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 720 330 0 0 {name=l24 lab=vss}
