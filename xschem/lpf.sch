v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {lpf.sch: second-order loop filter} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=c1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=12k*rfac}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1}
T {zero at 1.5 MHz with C1} 60 40 0 0 0.15 0.15 {}
C {cap.sym} 420 0 0 0 {name=C1 value=8.8p*cfac}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=vss}
C {cap.sym} 840 0 0 0 {name=C2 value=200f*cfac}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=vss}
T {C2: 220 fF less the 23 fF that the pump, preset, ring and wires add on vctrl (AC at 100 MHz and 0.5 vdd, tt, schematic)} 900 40 0 0 0.15 0.15 {}
C {cap.sym} 1260 0 0 0 {name=Cw_vctrl value=0.15f*wire_scale}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=vss}
C {cap.sym} 0 200 0 0 {name=Cw_c1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=vss}
