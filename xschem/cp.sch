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
C {pmos_lvt.sym} 0 5000 0 0 {name=Npd1 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 20 4970 0 0 {name=l401 lab=pgate}
C {lab_pin.sym} -20 5000 0 0 {name=l402 lab=pgate}
C {lab_pin.sym} 20 5030 0 0 {name=l403 lab=pd1}
C {lab_pin.sym} 20 5000 2 0 {name=l404 lab=vdd}
C {pmos_lvt.sym} 420 5000 0 0 {name=Npd2 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 440 4970 0 0 {name=l405 lab=pd1}
C {lab_pin.sym} 400 5000 0 0 {name=l406 lab=pgate}
C {lab_pin.sym} 440 5030 0 0 {name=l407 lab=pd2}
C {lab_pin.sym} 440 5000 2 0 {name=l408 lab=vdd}
C {pmos_lvt.sym} 840 5000 0 0 {name=Npd3 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 860 4970 0 0 {name=l409 lab=pd2}
C {lab_pin.sym} 820 5000 0 0 {name=l410 lab=pgate}
C {lab_pin.sym} 860 5030 0 0 {name=l411 lab=pd3}
C {lab_pin.sym} 860 5000 2 0 {name=l412 lab=vdd}
C {pmos_lvt.sym} 1260 5000 0 0 {name=Npd4 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 1280 4970 0 0 {name=l413 lab=pd3}
C {lab_pin.sym} 1240 5000 0 0 {name=l414 lab=pgate}
C {lab_pin.sym} 1280 5030 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1280 5000 2 0 {name=l416 lab=vdd}
T {code diode, four 160 nm devices in series like the up sources: Icp within UNITPCT of the code times Iref/12 at 0.5 vdd (pfdcp bench, codes 7 to 63, tt and ss, schematic)} 1320 5040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 5200 0 0 {name=Npu1 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 20 5170 0 0 {name=l417 lab=psrc}
C {lab_pin.sym} -20 5200 0 0 {name=l418 lab=pgate}
C {lab_pin.sym} 20 5230 0 0 {name=l419 lab=pu1}
C {lab_pin.sym} 20 5200 2 0 {name=l420 lab=vdd}
C {pmos_lvt.sym} 420 5200 0 0 {name=Npu2 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 440 5170 0 0 {name=l421 lab=pu1}
C {lab_pin.sym} 400 5200 0 0 {name=l422 lab=pgate}
C {lab_pin.sym} 440 5230 0 0 {name=l423 lab=pu2}
C {lab_pin.sym} 440 5200 2 0 {name=l424 lab=vdd}
C {pmos_lvt.sym} 840 5200 0 0 {name=Npu3 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 860 5170 0 0 {name=l425 lab=pu2}
C {lab_pin.sym} 820 5200 0 0 {name=l426 lab=pgate}
C {lab_pin.sym} 860 5230 0 0 {name=l427 lab=pu3}
C {lab_pin.sym} 860 5200 2 0 {name=l428 lab=vdd}
C {pmos_lvt.sym} 1260 5200 0 0 {name=Npu4 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 1280 5170 0 0 {name=l429 lab=pu3}
C {lab_pin.sym} 1240 5200 0 0 {name=l430 lab=pgate}
C {lab_pin.sym} 1280 5230 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1280 5200 2 0 {name=l432 lab=vdd}
T {up source, 1:1 with the code diode; four devices in series, each with its own offset, average the mismatch} 1320 5240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 5400 0 0 {name=Nnu1 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 20 5370 0 0 {name=l433 lab=nsrc}
C {lab_pin.sym} -20 5400 0 0 {name=l434 lab=ngate}
C {lab_pin.sym} 20 5430 0 0 {name=l435 lab=nu1}
C {lab_pin.sym} 20 5400 2 0 {name=l436 lab=vss}
C {nmos_lvt.sym} 420 5400 0 0 {name=Nnu2 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 440 5370 0 0 {name=l437 lab=nu1}
C {lab_pin.sym} 400 5400 0 0 {name=l438 lab=ngate}
C {lab_pin.sym} 440 5430 0 0 {name=l439 lab=nu2}
C {lab_pin.sym} 440 5400 2 0 {name=l440 lab=vss}
C {nmos_lvt.sym} 840 5400 0 0 {name=Nnu3 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 860 5370 0 0 {name=l441 lab=nu2}
C {lab_pin.sym} 820 5400 0 0 {name=l442 lab=ngate}
C {lab_pin.sym} 860 5430 0 0 {name=l443 lab=nu3}
C {lab_pin.sym} 860 5400 2 0 {name=l444 lab=vss}
C {nmos_lvt.sym} 1260 5400 0 0 {name=Nnu4 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 1280 5370 0 0 {name=l445 lab=nu3}
C {lab_pin.sym} 1240 5400 0 0 {name=l446 lab=ngate}
C {lab_pin.sym} 1280 5430 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 1280 5400 2 0 {name=l448 lab=vss}
T {down source, gate driven by the replica amplifier; four 320 nm devices in series keep it out of weak inversion} 1320 5440 0 0 0.15 0.15 {}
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
C {pmos_lvt.sym} 0 5600 0 0 {name=Npr1 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 20 5570 0 0 {name=l449 lab=psr}
C {lab_pin.sym} -20 5600 0 0 {name=l450 lab=pgate}
C {lab_pin.sym} 20 5630 0 0 {name=l451 lab=pr1}
C {lab_pin.sym} 20 5600 2 0 {name=l452 lab=vdd}
C {pmos_lvt.sym} 420 5600 0 0 {name=Npr2 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 440 5570 0 0 {name=l453 lab=pr1}
C {lab_pin.sym} 400 5600 0 0 {name=l454 lab=pgate}
C {lab_pin.sym} 440 5630 0 0 {name=l455 lab=pr2}
C {lab_pin.sym} 440 5600 2 0 {name=l456 lab=vdd}
C {pmos_lvt.sym} 840 5600 0 0 {name=Npr3 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 860 5570 0 0 {name=l457 lab=pr2}
C {lab_pin.sym} 820 5600 0 0 {name=l458 lab=pgate}
C {lab_pin.sym} 860 5630 0 0 {name=l459 lab=pr3}
C {lab_pin.sym} 860 5600 2 0 {name=l460 lab=vdd}
C {pmos_lvt.sym} 1260 5600 0 0 {name=Npr4 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 1280 5570 0 0 {name=l461 lab=pr3}
C {lab_pin.sym} 1240 5600 0 0 {name=l462 lab=pgate}
C {lab_pin.sym} 1280 5630 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 1280 5600 2 0 {name=l464 lab=vdd}
T {full-size replica of the up source, so no ratio of two sizes adds mismatch} 1320 5640 0 0 0.15 0.15 {}
T {replica switches as wide as the main ones, held on} 60 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1000 0 0 {name=Nsur model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 970 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 440 1030 0 0 {name=l87 lab=psr}
C {lab_pin.sym} 440 1000 2 0 {name=l88 lab=vdd}
C {nmos_lvt.sym} 840 1000 0 0 {name=Nsdr model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=rep}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=nsr}
C {lab_pin.sym} 860 1000 2 0 {name=l92 lab=vss}
C {nmos_lvt.sym} 0 5800 0 0 {name=Nnr1 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 20 5770 0 0 {name=l465 lab=nsr}
C {lab_pin.sym} -20 5800 0 0 {name=l466 lab=ngate}
C {lab_pin.sym} 20 5830 0 0 {name=l467 lab=nr1}
C {lab_pin.sym} 20 5800 2 0 {name=l468 lab=vss}
C {nmos_lvt.sym} 420 5800 0 0 {name=Nnr2 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 440 5770 0 0 {name=l469 lab=nr1}
C {lab_pin.sym} 400 5800 0 0 {name=l470 lab=ngate}
C {lab_pin.sym} 440 5830 0 0 {name=l471 lab=nr2}
C {lab_pin.sym} 440 5800 2 0 {name=l472 lab=vss}
C {nmos_lvt.sym} 840 5800 0 0 {name=Nnr3 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 860 5770 0 0 {name=l473 lab=nr2}
C {lab_pin.sym} 820 5800 0 0 {name=l474 lab=ngate}
C {lab_pin.sym} 860 5830 0 0 {name=l475 lab=nr3}
C {lab_pin.sym} 860 5800 2 0 {name=l476 lab=vss}
C {nmos_lvt.sym} 1260 5800 0 0 {name=Nnr4 model=nmos_lvt nfin=96 l=320n}
C {lab_pin.sym} 1280 5770 0 0 {name=l477 lab=nr3}
C {lab_pin.sym} 1240 5800 0 0 {name=l478 lab=ngate}
C {lab_pin.sym} 1280 5830 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 1280 5800 2 0 {name=l480 lab=vss}
T {full-size replica of the down source} 1320 5840 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=Cc value=100f*cfac}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=ngate}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=ccz}
T {Miller capacitor across the replica down source: ngate within 0.2 mV 24 ns after a 0.2 vdd step of vctrl (codes 7, 30 and 63, tt ss ff, schematic)} 60 1240 0 0 0.15 0.15 {}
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
C {nmos_lvt.sym} 0 1400 0 0 {name=Nra1 model=nmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 1370 0 0 {name=l109 lab=ral}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=rep}
C {lab_pin.sym} 20 1430 0 0 {name=l111 lab=rant}
C {lab_pin.sym} 20 1400 2 0 {name=l112 lab=vss}
T {32-fin n pair, works above about 0.3 V} 60 1440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 1400 0 0 {name=Nra2 model=nmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 440 1370 0 0 {name=l113 lab=rbl}
C {lab_pin.sym} 400 1400 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} 440 1430 0 0 {name=l115 lab=rant}
C {lab_pin.sym} 440 1400 2 0 {name=l116 lab=vss}
C {nmos_lvt.sym} 840 1400 0 0 {name=Nra5 model=nmos_lvt nfin=2 l=320n}
C {lab_pin.sym} 860 1370 0 0 {name=l117 lab=rant}
C {lab_pin.sym} 820 1400 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 860 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 860 1400 2 0 {name=l120 lab=vss}
C {pmos_lvt.sym} 1260 1400 0 0 {name=Nra3 model=pmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 1280 1370 0 0 {name=l121 lab=ral}
C {lab_pin.sym} 1240 1400 0 0 {name=l122 lab=ral}
C {lab_pin.sym} 1280 1430 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 1400 2 0 {name=l124 lab=vdd}
C {pmos_lvt.sym} 0 1600 0 0 {name=Nra4 model=pmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 20 1570 0 0 {name=l125 lab=rbl}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=rbl}
C {lab_pin.sym} 20 1630 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1600 2 0 {name=l128 lab=vdd}
C {pmos_lvt.sym} 420 1600 0 0 {name=Nra6 model=pmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 440 1570 0 0 {name=l129 lab=ngate}
C {lab_pin.sym} 400 1600 0 0 {name=l130 lab=ral}
C {lab_pin.sym} 440 1630 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 440 1600 2 0 {name=l132 lab=vdd}
T {pair currents mirrored to ngate, so its swing does not follow vctrl; 16-fin 320 nm loads and mirrors halve the offset that the window's ends turn into mismatch} 480 1640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1600 0 0 {name=Nra7 model=pmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 860 1570 0 0 {name=l133 lab=rcm}
C {lab_pin.sym} 820 1600 0 0 {name=l134 lab=rbl}
C {lab_pin.sym} 860 1630 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1600 2 0 {name=l136 lab=vdd}
C {nmos_lvt.sym} 1260 1600 0 0 {name=Nra8 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 1280 1570 0 0 {name=l137 lab=rcm}
C {lab_pin.sym} 1240 1600 0 0 {name=l138 lab=rcm}
C {lab_pin.sym} 1280 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1280 1600 2 0 {name=l140 lab=vss}
C {nmos_lvt.sym} 0 1800 0 0 {name=Nra9 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 20 1770 0 0 {name=l141 lab=ngate}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=rcm}
C {lab_pin.sym} 20 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 1800 2 0 {name=l144 lab=vss}
C {pmos_lvt.sym} 420 1800 0 0 {name=Nrp1 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 440 1770 0 0 {name=l145 lab=rpl}
C {lab_pin.sym} 400 1800 0 0 {name=l146 lab=rep}
C {lab_pin.sym} 440 1830 0 0 {name=l147 lab=rpt}
C {lab_pin.sym} 440 1800 2 0 {name=l148 lab=vdd}
T {32-fin p pair, works below about 0.4 V} 480 1840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 1800 0 0 {name=Nrp2 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 860 1770 0 0 {name=l149 lab=rql}
C {lab_pin.sym} 820 1800 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 860 1830 0 0 {name=l151 lab=rpt}
C {lab_pin.sym} 860 1800 2 0 {name=l152 lab=vdd}
C {pmos_lvt.sym} 1260 1800 0 0 {name=Nrp5 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1280 1770 0 0 {name=l153 lab=rpt}
C {lab_pin.sym} 1240 1800 0 0 {name=l154 lab=apb}
C {lab_pin.sym} 1280 1830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1280 1800 2 0 {name=l156 lab=vdd}
C {nmos_lvt.sym} 0 2000 0 0 {name=Nrp3 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 20 1970 0 0 {name=l157 lab=rpl}
C {lab_pin.sym} -20 2000 0 0 {name=l158 lab=rpl}
C {lab_pin.sym} 20 2030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 2000 2 0 {name=l160 lab=vss}
C {nmos_lvt.sym} 420 2000 0 0 {name=Nrp4 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 440 1970 0 0 {name=l161 lab=rql}
C {lab_pin.sym} 400 2000 0 0 {name=l162 lab=rql}
C {lab_pin.sym} 440 2030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 440 2000 2 0 {name=l164 lab=vss}
C {nmos_lvt.sym} 840 2000 0 0 {name=Nrp6 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 860 1970 0 0 {name=l165 lab=ngate}
C {lab_pin.sym} 820 2000 0 0 {name=l166 lab=rpl}
C {lab_pin.sym} 860 2030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 860 2000 2 0 {name=l168 lab=vss}
C {nmos_lvt.sym} 1260 2000 0 0 {name=Nrp7 model=nmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 1280 1970 0 0 {name=l169 lab=rpm}
C {lab_pin.sym} 1240 2000 0 0 {name=l170 lab=rql}
C {lab_pin.sym} 1280 2030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1280 2000 2 0 {name=l172 lab=vss}
C {pmos_lvt.sym} 0 2200 0 0 {name=Nrp8 model=pmos_lvt nfin=16 l=320n}
C {lab_pin.sym} 20 2170 0 0 {name=l173 lab=rpm}
C {lab_pin.sym} -20 2200 0 0 {name=l174 lab=rpm}
C {lab_pin.sym} 20 2230 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2200 2 0 {name=l176 lab=vdd}
C {pmos_lvt.sym} 420 2200 0 0 {name=Nrp9 model=pmos_lvt nfin=16 l=320n}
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
C {nmos_lvt.sym} 0 6000 0 0 {name=Nant1 model=nmos_lvt nfin=48 l=320n}
C {lab_pin.sym} 20 5970 0 0 {name=l481 lab=ant}
C {lab_pin.sym} -20 6000 0 0 {name=l482 lab=ngate}
C {lab_pin.sym} 20 6030 0 0 {name=l483 lab=nt1}
C {lab_pin.sym} 20 6000 2 0 {name=l484 lab=vss}
C {nmos_lvt.sym} 420 6000 0 0 {name=Nant2 model=nmos_lvt nfin=48 l=320n}
C {lab_pin.sym} 440 5970 0 0 {name=l485 lab=nt1}
C {lab_pin.sym} 400 6000 0 0 {name=l486 lab=ngate}
C {lab_pin.sym} 440 6030 0 0 {name=l487 lab=nt2}
C {lab_pin.sym} 440 6000 2 0 {name=l488 lab=vss}
C {nmos_lvt.sym} 840 6000 0 0 {name=Nant3 model=nmos_lvt nfin=48 l=320n}
C {lab_pin.sym} 860 5970 0 0 {name=l489 lab=nt2}
C {lab_pin.sym} 820 6000 0 0 {name=l490 lab=ngate}
C {lab_pin.sym} 860 6030 0 0 {name=l491 lab=nt3}
C {lab_pin.sym} 860 6000 2 0 {name=l492 lab=vss}
C {nmos_lvt.sym} 1260 6000 0 0 {name=Nant4 model=nmos_lvt nfin=48 l=320n}
C {lab_pin.sym} 1280 5970 0 0 {name=l493 lab=nt3}
C {lab_pin.sym} 1240 6000 0 0 {name=l494 lab=ngate}
C {lab_pin.sym} 1280 6030 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 1280 6000 2 0 {name=l496 lab=vss}
T {follower tails stacked as the sources, half their fins: the drive scales with Icp} 1320 6040 0 0 0.15 0.15 {}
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
C {pmos_lvt.sym} 0 6200 0 0 {name=Napt1 model=pmos_lvt nfin=64 l=160n}
C {lab_pin.sym} 20 6170 0 0 {name=l497 lab=apt}
C {lab_pin.sym} -20 6200 0 0 {name=l498 lab=pgate}
C {lab_pin.sym} 20 6230 0 0 {name=l499 lab=pt1}
C {lab_pin.sym} 20 6200 2 0 {name=l500 lab=vdd}
C {pmos_lvt.sym} 420 6200 0 0 {name=Napt2 model=pmos_lvt nfin=64 l=160n}
C {lab_pin.sym} 440 6170 0 0 {name=l501 lab=pt1}
C {lab_pin.sym} 400 6200 0 0 {name=l502 lab=pgate}
C {lab_pin.sym} 440 6230 0 0 {name=l503 lab=pt2}
C {lab_pin.sym} 440 6200 2 0 {name=l504 lab=vdd}
C {pmos_lvt.sym} 840 6200 0 0 {name=Napt3 model=pmos_lvt nfin=64 l=160n}
C {lab_pin.sym} 860 6170 0 0 {name=l505 lab=pt2}
C {lab_pin.sym} 820 6200 0 0 {name=l506 lab=pgate}
C {lab_pin.sym} 860 6230 0 0 {name=l507 lab=pt3}
C {lab_pin.sym} 860 6200 2 0 {name=l508 lab=vdd}
C {pmos_lvt.sym} 1260 6200 0 0 {name=Napt4 model=pmos_lvt nfin=64 l=160n}
C {lab_pin.sym} 1280 6170 0 0 {name=l509 lab=pt3}
C {lab_pin.sym} 1240 6200 0 0 {name=l510 lab=pgate}
C {lab_pin.sym} 1280 6230 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 1280 6200 2 0 {name=l512 lab=vdd}
T {p tail stacked as the up source, half its fins} 1320 6240 0 0 0.15 0.15 {}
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
C {cap.sym} 0 6600 0 0 {name=Cw_pd1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 6570 0 0 {name=l513 lab=pd1}
C {lab_pin.sym} 0 6630 0 0 {name=l514 lab=vss}
C {cap.sym} 420 6600 0 0 {name=Cw_pd2 value=0.15f*wire_scale}
C {lab_pin.sym} 420 6570 0 0 {name=l515 lab=pd2}
C {lab_pin.sym} 420 6630 0 0 {name=l516 lab=vss}
C {cap.sym} 840 6600 0 0 {name=Cw_pd3 value=0.15f*wire_scale}
C {lab_pin.sym} 840 6570 0 0 {name=l517 lab=pd3}
C {lab_pin.sym} 840 6630 0 0 {name=l518 lab=vss}
C {cap.sym} 1260 6600 0 0 {name=Cw_pu1 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 6570 0 0 {name=l519 lab=pu1}
C {lab_pin.sym} 1260 6630 0 0 {name=l520 lab=vss}
C {cap.sym} 0 6800 0 0 {name=Cw_pu2 value=0.15f*wire_scale}
C {lab_pin.sym} 0 6770 0 0 {name=l521 lab=pu2}
C {lab_pin.sym} 0 6830 0 0 {name=l522 lab=vss}
C {cap.sym} 420 6800 0 0 {name=Cw_pu3 value=0.15f*wire_scale}
C {lab_pin.sym} 420 6770 0 0 {name=l523 lab=pu3}
C {lab_pin.sym} 420 6830 0 0 {name=l524 lab=vss}
C {cap.sym} 840 6800 0 0 {name=Cw_nu1 value=0.15f*wire_scale}
C {lab_pin.sym} 840 6770 0 0 {name=l525 lab=nu1}
C {lab_pin.sym} 840 6830 0 0 {name=l526 lab=vss}
C {cap.sym} 1260 6800 0 0 {name=Cw_nu2 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 6770 0 0 {name=l527 lab=nu2}
C {lab_pin.sym} 1260 6830 0 0 {name=l528 lab=vss}
C {cap.sym} 0 7000 0 0 {name=Cw_nu3 value=0.15f*wire_scale}
C {lab_pin.sym} 0 6970 0 0 {name=l529 lab=nu3}
C {lab_pin.sym} 0 7030 0 0 {name=l530 lab=vss}
C {cap.sym} 420 7000 0 0 {name=Cw_pr1 value=0.15f*wire_scale}
C {lab_pin.sym} 420 6970 0 0 {name=l531 lab=pr1}
C {lab_pin.sym} 420 7030 0 0 {name=l532 lab=vss}
C {cap.sym} 840 7000 0 0 {name=Cw_pr2 value=0.15f*wire_scale}
C {lab_pin.sym} 840 6970 0 0 {name=l533 lab=pr2}
C {lab_pin.sym} 840 7030 0 0 {name=l534 lab=vss}
C {cap.sym} 1260 7000 0 0 {name=Cw_pr3 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 6970 0 0 {name=l535 lab=pr3}
C {lab_pin.sym} 1260 7030 0 0 {name=l536 lab=vss}
C {cap.sym} 0 7200 0 0 {name=Cw_nr1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 7170 0 0 {name=l537 lab=nr1}
C {lab_pin.sym} 0 7230 0 0 {name=l538 lab=vss}
C {cap.sym} 420 7200 0 0 {name=Cw_nr2 value=0.15f*wire_scale}
C {lab_pin.sym} 420 7170 0 0 {name=l539 lab=nr2}
C {lab_pin.sym} 420 7230 0 0 {name=l540 lab=vss}
C {cap.sym} 840 7200 0 0 {name=Cw_nr3 value=0.15f*wire_scale}
C {lab_pin.sym} 840 7170 0 0 {name=l541 lab=nr3}
C {lab_pin.sym} 840 7230 0 0 {name=l542 lab=vss}
C {cap.sym} 1260 7200 0 0 {name=Cw_nt1 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 7170 0 0 {name=l543 lab=nt1}
C {lab_pin.sym} 1260 7230 0 0 {name=l544 lab=vss}
C {cap.sym} 0 7400 0 0 {name=Cw_nt2 value=0.15f*wire_scale}
C {lab_pin.sym} 0 7370 0 0 {name=l545 lab=nt2}
C {lab_pin.sym} 0 7430 0 0 {name=l546 lab=vss}
C {cap.sym} 420 7400 0 0 {name=Cw_nt3 value=0.15f*wire_scale}
C {lab_pin.sym} 420 7370 0 0 {name=l547 lab=nt3}
C {lab_pin.sym} 420 7430 0 0 {name=l548 lab=vss}
C {cap.sym} 840 7400 0 0 {name=Cw_pt1 value=0.15f*wire_scale}
C {lab_pin.sym} 840 7370 0 0 {name=l549 lab=pt1}
C {lab_pin.sym} 840 7430 0 0 {name=l550 lab=vss}
C {cap.sym} 1260 7400 0 0 {name=Cw_pt2 value=0.15f*wire_scale}
C {lab_pin.sym} 1260 7370 0 0 {name=l551 lab=pt2}
C {lab_pin.sym} 1260 7430 0 0 {name=l552 lab=vss}
C {cap.sym} 0 7600 0 0 {name=Cw_pt3 value=0.15f*wire_scale}
C {lab_pin.sym} 0 7570 0 0 {name=l553 lab=pt3}
C {lab_pin.sym} 0 7630 0 0 {name=l554 lab=vss}
