v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="w=1"}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -330 0 0 0.3 0.3 {}
T {band_cell.sch: switched capacitor of the band bank} 0 -300 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -270 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=sel}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=2*w l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bottom}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins a unit: less off-state junction on band 0, on-state RC still short} -20 50 0 0 0.15 0.15 {}
C {cap.sym} 0 300 0 0 {name=C1 value=1.72f*w*cfac}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=node}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=bottom}
T {w units of MOM capacitor, 1.72 fF keeps band 31 at ff under 3.0 GHz} 20 340 0 0 0.15 0.15 {}
C {cap.sym} 240 300 0 0 {name=Cw_node value=0.15f*wire_scale}
C {lab_pin.sym} 240 270 0 0 {name=l7 lab=node}
C {lab_pin.sym} 240 330 0 0 {name=l8 lab=vss}
C {cap.sym} 480 300 0 0 {name=Cw_sel value=0.15f*wire_scale}
C {lab_pin.sym} 480 270 0 0 {name=l9 lab=sel}
C {lab_pin.sym} 480 330 0 0 {name=l10 lab=vss}
C {cap.sym} 720 300 0 0 {name=Cw_bottom value=0.15f*wire_scale}
C {lab_pin.sym} 720 270 0 0 {name=l11 lab=bottom}
C {lab_pin.sym} 720 330 0 0 {name=l12 lab=vss}
