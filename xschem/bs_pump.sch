v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bs_pump.sch: period pumps, capacitors, reset and trim short
---------------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {Pumps A and B are on together and are steered to one capacitor at a time,} -40 -330 0 0 0.25 0.25 {}
T {so both capacitors integrate the same current and pump mismatch cancels.} -40 -305 0 0 0.25 0.25 {}
T {Between windows the current is dumped near the capacitors' level, so the off switches leak little into a held capacitor.} -40 -280 0 0 0.25 0.25 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=win_a}
C {ipin.sym} 120 -220 0 0 {name=p2 lab=win_b}
C {ipin.sym} 240 -220 0 0 {name=p3 lab=run}
C {ipin.sym} 360 -220 0 0 {name=p4 lab=clr_a}
C {ipin.sym} 480 -220 0 0 {name=p5 lab=short}
C {opin.sym} 600 -220 0 0 {name=p6 lab=va}
C {opin.sym} 720 -220 0 0 {name=p7 lab=vb}
C {iopin.sym} 840 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 -220 0 0 {name=p9 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode} 45 -55 0 0 0.18 0.18 {}
C {res.sym} 320 0 0 0 {name=R1 value=100k*rfac}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=nb}
T {sets 2.5 uA a pump at tt} 365 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=run}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=vss}
T {bias off while idle} 685 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 960 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=pout}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vdd}
T {pump A} 1005 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1280 0 0 0 {name=N4 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=pout}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=vdd}
T {pump B} 1325 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N5 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=va}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=win_a}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=pout}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vdd}
T {4 fins: a small drop keeps the pumps out of triode} 45 145 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 320 200 0 0 {name=N6 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 340 170 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 300 200 0 0 {name=l24 lab=win_b}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=pout}
C {lab_pin.sym} 340 200 0 0 {name=l26 lab=vdd}
C {nmos_lvt.sym} 640 200 0 0 {name=N7 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 660 170 0 0 {name=l27 lab=va}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=win_a}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=ra}
C {lab_pin.sym} 660 200 0 0 {name=l30 lab=vss}
T {held at vss until its own window opens, so no leakage gathers before it} 685 145 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 960 200 0 0 {name=N8 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 980 170 0 0 {name=l31 lab=vb}
C {lab_pin.sym} 940 200 0 0 {name=l32 lab=win_b}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=vss}
C {nmos_lvt.sym} 1280 200 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1300 170 0 0 {name=l35 lab=va}
C {lab_pin.sym} 1260 200 0 0 {name=l36 lab=short}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 1300 200 0 0 {name=l38 lab=vss}
T {shorts the comparator inputs for the trim decisions} 1325 145 0 0 0.18 0.18 {}
C {cap.sym} 0 400 0 0 {name=C1 value=50f*cfac}
C {lab_pin.sym} 0 370 0 0 {name=l39 lab=va}
C {lab_pin.sym} 0 430 0 0 {name=l40 lab=vss}
T {0.4 V after one 4 ns period at tt} 45 345 0 0 0.18 0.18 {}
C {cap.sym} 320 400 0 0 {name=C2 value=50f*cfac}
C {lab_pin.sym} 320 370 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 320 430 0 0 {name=l42 lab=vss}
T {wire loads} -40 640 0 0 0.25 0.25 {}
C {cap.sym} 0 700 0 0 {name=Cw1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 670 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 0 730 0 0 {name=l44 lab=vss}
C {cap.sym} 120 700 0 0 {name=Cw2 value=0.15f*wire_scale}
C {lab_pin.sym} 120 670 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 120 730 0 0 {name=l46 lab=vss}
C {cap.sym} 240 700 0 0 {name=Cw3 value=0.15f*wire_scale}
C {lab_pin.sym} 240 670 0 0 {name=l47 lab=run}
C {lab_pin.sym} 240 730 0 0 {name=l48 lab=vss}
C {cap.sym} 360 700 0 0 {name=Cw4 value=0.15f*wire_scale}
C {lab_pin.sym} 360 670 0 0 {name=l49 lab=pout}
C {lab_pin.sym} 360 730 0 0 {name=l50 lab=vss}
C {cap.sym} 480 700 0 0 {name=Cw5 value=0.15f*wire_scale}
C {lab_pin.sym} 480 670 0 0 {name=l51 lab=va}
C {lab_pin.sym} 480 730 0 0 {name=l52 lab=vss}
C {cap.sym} 600 700 0 0 {name=Cw6 value=0.15f*wire_scale}
C {lab_pin.sym} 600 670 0 0 {name=l53 lab=win_a}
C {lab_pin.sym} 600 730 0 0 {name=l54 lab=vss}
C {cap.sym} 720 700 0 0 {name=Cw7 value=0.15f*wire_scale}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=vb}
C {lab_pin.sym} 720 730 0 0 {name=l56 lab=vss}
C {cap.sym} 840 700 0 0 {name=Cw8 value=0.15f*wire_scale}
C {lab_pin.sym} 840 670 0 0 {name=l57 lab=win_b}
C {lab_pin.sym} 840 730 0 0 {name=l58 lab=vss}
C {cap.sym} 960 700 0 0 {name=Cw9 value=0.15f*wire_scale}
C {lab_pin.sym} 960 670 0 0 {name=l59 lab=clr_a}
C {lab_pin.sym} 960 730 0 0 {name=l60 lab=vss}
C {cap.sym} 1080 700 0 0 {name=Cw10 value=0.15f*wire_scale}
C {lab_pin.sym} 1080 670 0 0 {name=l61 lab=short}
C {lab_pin.sym} 1080 730 0 0 {name=l62 lab=vss}
C {ipin.sym} 1080 -220 0 0 {name=p10 lab=clr_b}
C {nmos_lvt.sym} 1600 200 0 0 {name=N10 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 170 0 0 {name=lN10d lab=ra}
C {lab_pin.sym} 1580 200 0 0 {name=lN10g lab=clr_a}
C {lab_pin.sym} 1620 230 0 0 {name=lN10s lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=lN10b lab=vss}
C {nmos_lvt.sym} 1920 200 0 0 {name=N11 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1940 170 0 0 {name=lN11d lab=rb}
C {lab_pin.sym} 1900 200 0 0 {name=lN11g lab=clr_b}
C {lab_pin.sym} 1940 230 0 0 {name=lN11s lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=lN11b lab=vss}
C {cap.sym} 1200 700 0 0 {name=Cw11 value=0.15f*wire_scale}
C {lab_pin.sym} 1200 670 0 0 {name=lCw11a lab=clr_b}
C {lab_pin.sym} 1200 730 0 0 {name=lCw11b lab=vss}
C {cap.sym} 1320 700 0 0 {name=Cw12 value=0.15f*wire_scale}
C {lab_pin.sym} 1320 670 0 0 {name=lCw12a lab=ra}
C {lab_pin.sym} 1320 730 0 0 {name=lCw12b lab=vss}
C {cap.sym} 1440 700 0 0 {name=Cw13 value=0.15f*wire_scale}
C {lab_pin.sym} 1440 670 0 0 {name=lCw13a lab=rb}
C {lab_pin.sym} 1440 730 0 0 {name=lCw13b lab=vss}
T {both windows closed: dump on} 1645 345 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1600 400 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=lN12d lab=dumpb}
C {lab_pin.sym} 1580 400 0 0 {name=lN12g lab=win_a}
C {lab_pin.sym} 1620 430 0 0 {name=lN12s lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=lN12b lab=vdd}
C {pmos_lvt.sym} 1920 400 0 0 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 370 0 0 {name=lN13d lab=dumpb}
C {lab_pin.sym} 1900 400 0 0 {name=lN13g lab=win_b}
C {lab_pin.sym} 1940 430 0 0 {name=lN13s lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=lN13b lab=vdd}
C {nmos_lvt.sym} 2240 400 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 370 0 0 {name=lN14d lab=dumpb}
C {lab_pin.sym} 2220 400 0 0 {name=lN14g lab=win_a}
C {lab_pin.sym} 2260 430 0 0 {name=lN14s lab=dx}
C {lab_pin.sym} 2260 400 0 0 {name=lN14b lab=vss}
C {nmos_lvt.sym} 2560 400 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 370 0 0 {name=lN15d lab=dx}
C {lab_pin.sym} 2540 400 0 0 {name=lN15g lab=win_b}
C {lab_pin.sym} 2580 430 0 0 {name=lN15s lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=lN15b lab=vss}
T {dump switch, sized as the window switches} 1645 545 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1600 600 0 0 {name=N16 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=lN16d lab=dump}
C {lab_pin.sym} 1580 600 0 0 {name=lN16g lab=dumpb}
C {lab_pin.sym} 1620 630 0 0 {name=lN16s lab=pout}
C {lab_pin.sym} 1620 600 0 0 {name=lN16b lab=vdd}
T {diode: holds the dump near 0.3 V} 1965 545 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1920 600 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 570 0 0 {name=lN17d lab=dump}
C {lab_pin.sym} 1900 600 0 0 {name=lN17g lab=dump}
C {lab_pin.sym} 1940 630 0 0 {name=lN17s lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=lN17b lab=vss}
C {cap.sym} 1560 700 0 0 {name=Cw14 value=0.15f*wire_scale}
C {lab_pin.sym} 1560 670 0 0 {name=lCw14a lab=dumpb}
C {lab_pin.sym} 1560 730 0 0 {name=lCw14b lab=vss}
C {cap.sym} 1680 700 0 0 {name=Cw15 value=0.15f*wire_scale}
C {lab_pin.sym} 1680 670 0 0 {name=lCw15a lab=dx}
C {lab_pin.sym} 1680 730 0 0 {name=lCw15b lab=vss}
C {cap.sym} 1800 700 0 0 {name=Cw16 value=0.15f*wire_scale}
C {lab_pin.sym} 1800 670 0 0 {name=lCw16a lab=dump}
C {lab_pin.sym} 1800 730 0 0 {name=lCw16b lab=vss}
