v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -330 0 0 0.3 0.3 {}
T {ring_stage.sch: pseudo-differential starved ring stage} 0 -300 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -270 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -80 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=NA1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {drivers at Lmin: 2 Lmin lost the fast band at ss} -20 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 240 0 0 0 {name=NA2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 480 0 0 0 {name=NB1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
C {nmos_lvt.sym} 720 0 0 0 {name=NB2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {pmos_lvt.sym} 960 0 0 0 {name=NK1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {keepers a third of the drivers} 940 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=NK2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=out_p}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {pmos_lvt.sym} 1440 0 0 0 {name=NK3 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=out_n}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
C {nmos_lvt.sym} 1680 0 0 0 {name=NK4 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {nmos_lvt.sym} 1920 0 0 0 {name=NF model=nmos_lvt nfin=6 l=40n}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1900 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1940 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=vss}
T {fixed footer: the untuned share of the tail} 1900 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2160 0 0 0 {name=NC1 model=nmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 2140 0 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 2180 30 0 0 {name=l39 lab=stack}
C {lab_pin.sym} 2180 0 0 0 {name=l40 lab=vss}
C {nmos_lvt.sym} 2400 0 0 0 {name=NC2 model=nmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=stack}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 2420 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vss}
T {stacked pair on vctrl: knee in mid-range} 2140 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2640 0 0 0 {name=NL model=nmos_lvt nfin=6 l=40n}
C {lab_pin.sym} 2660 -30 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 2620 0 0 0 {name=l46 lab=lifted}
C {lab_pin.sym} 2660 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2660 0 0 0 {name=l48 lab=vss}
T {control on vctrl lifted by the follower} 2620 50 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2880 0 0 0 {name=NP model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 2900 -30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2860 0 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 2900 30 0 0 {name=l51 lab=lifted}
C {lab_pin.sym} 2900 0 0 0 {name=l52 lab=vdd}
T {follower: wide, so weak inversion keeps the lift small} 2860 50 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3120 0 0 0 {name=NS model=pmos_lvt nfin=1 l=200n}
C {lab_pin.sym} 3140 -30 0 0 {name=l53 lab=lifted}
C {lab_pin.sym} 3100 0 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 3140 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 3140 0 0 0 {name=l56 lab=vdd}
T {follower load: long and narrow for a small current} 3100 50 0 0 0.15 0.15 {}
T {The lifted device alone bends over at the top of the lock region, the stacked pair} 1920 120 0 0 0.15 0.15 {}
T {alone has its knee inside it. Their sum keeps the tuning slope straight there.} 1920 140 0 0 0.15 0.15 {}
C {cap.sym} 0 300 0 0 {name=Cw_in_p value=0.15f*wire_scale}
C {lab_pin.sym} 0 270 0 0 {name=l57 lab=in_p}
C {lab_pin.sym} 0 330 0 0 {name=l58 lab=vss}
C {cap.sym} 240 300 0 0 {name=Cw_in_n value=0.15f*wire_scale}
C {lab_pin.sym} 240 270 0 0 {name=l59 lab=in_n}
C {lab_pin.sym} 240 330 0 0 {name=l60 lab=vss}
C {cap.sym} 480 300 0 0 {name=Cw_out_p value=0.15f*wire_scale}
C {lab_pin.sym} 480 270 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 480 330 0 0 {name=l62 lab=vss}
C {cap.sym} 720 300 0 0 {name=Cw_out_n value=0.15f*wire_scale}
C {lab_pin.sym} 720 270 0 0 {name=l63 lab=out_n}
C {lab_pin.sym} 720 330 0 0 {name=l64 lab=vss}
C {cap.sym} 960 300 0 0 {name=Cw_vctrl value=0.15f*wire_scale}
C {lab_pin.sym} 960 270 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 960 330 0 0 {name=l66 lab=vss}
C {cap.sym} 1200 300 0 0 {name=Cw_tail value=0.15f*wire_scale}
C {lab_pin.sym} 1200 270 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1200 330 0 0 {name=l68 lab=vss}
C {cap.sym} 1440 300 0 0 {name=Cw_stack value=0.15f*wire_scale}
C {lab_pin.sym} 1440 270 0 0 {name=l69 lab=stack}
C {lab_pin.sym} 1440 330 0 0 {name=l70 lab=vss}
C {cap.sym} 1680 300 0 0 {name=Cw_lifted value=0.15f*wire_scale}
C {lab_pin.sym} 1680 270 0 0 {name=l71 lab=lifted}
C {lab_pin.sym} 1680 330 0 0 {name=l72 lab=vss}
