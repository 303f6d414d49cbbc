v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
tspc23.sch: TSPC divide-by-2/3 cell of the modular divider
---------------------------------------------------------------------------} -40 -460 0 0 0.3 0.3 {}
T {fout = A, modout = M, clocked on fin rising: A' = not(A or M p), M' = A modin.} -40 -380 0 0 0.22 0.22 {}
T {Stage one places its clock device next to the output node, and stage three next to its} -40 -355 0 0 0.22 0.22 {}
T {output, so that the 0.15 fF stack nodes cannot share charge onto a held node.} -40 -330 0 0 0.22 0.22 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=fin}
C {opin.sym} 120 -240 0 0 {name=p2 lab=fout}
C {ipin.sym} 240 -240 0 0 {name=p3 lab=modin}
C {opin.sym} 360 -240 0 0 {name=p4 lab=modout}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=p}
C {iopin.sym} 600 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -240 0 0 {name=p7 lab=vss}
T {A flop, stage one: a_next = not(fout or modout p) while fin is low} -40 -110 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a_up1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fout}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three in series: 2 fins} 45 -55 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=a_up2}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=modout}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=a_up1}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {pmos_lvt.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=a_up2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=p}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=a_up1}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {pmos_lvt.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=a_next}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fin}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=a_up2}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {clock device at the output} 1005 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=a_next}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=fout}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=a_next}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=p}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=a_down}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {static p on top isolates the stack} 1645 -55 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1920 0 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=a_down}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=modout}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {A flop, stages two and three} -40 110 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 220 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 190 0 0 {name=l29 lab=a_pre}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=fin}
C {lab_pin.sym} 20 250 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l32 lab=vdd}
C {nmos_lvt.sym} 320 220 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 340 190 0 0 {name=l33 lab=a_pre}
C {lab_pin.sym} 300 220 0 0 {name=l34 lab=a_next}
C {lab_pin.sym} 340 250 0 0 {name=l35 lab=a_foot}
C {lab_pin.sym} 340 220 0 0 {name=l36 lab=vss}
T {2 fins: a_pre falls before fout can glitch low} 365 165 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 640 220 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 660 190 0 0 {name=l37 lab=a_foot}
C {lab_pin.sym} 620 220 0 0 {name=l38 lab=fin}
C {lab_pin.sym} 660 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 220 0 0 {name=l40 lab=vss}
C {pmos_lvt.sym} 960 220 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 190 0 0 {name=l41 lab=fout}
C {lab_pin.sym} 940 220 0 0 {name=l42 lab=a_pre}
C {lab_pin.sym} 980 250 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 980 220 0 0 {name=l44 lab=vdd}
T {2 fins: next cell clock and 1 fF wire} 1005 165 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 220 0 0 {name=N12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1300 190 0 0 {name=l45 lab=fout}
C {lab_pin.sym} 1260 220 0 0 {name=l46 lab=fin}
C {lab_pin.sym} 1300 250 0 0 {name=l47 lab=a_tail}
C {lab_pin.sym} 1300 220 0 0 {name=l48 lab=vss}
C {nmos_lvt.sym} 1600 220 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 190 0 0 {name=l49 lab=a_tail}
C {lab_pin.sym} 1580 220 0 0 {name=l50 lab=a_pre}
C {lab_pin.sym} 1620 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l52 lab=vss}
T {M flop, stage one: m_next = not(fout modin) while fin is low} -40 330 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 440 0 0 {name=N14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 410 0 0 {name=l53 lab=m_up}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=fout}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l56 lab=vdd}
T {M is used a period later: 1 fin} 45 385 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 320 440 0 0 {name=N15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 410 0 0 {name=l57 lab=m_up}
C {lab_pin.sym} 300 440 0 0 {name=l58 lab=modin}
C {lab_pin.sym} 340 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 340 440 0 0 {name=l60 lab=vdd}
C {pmos_lvt.sym} 640 440 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 410 0 0 {name=l61 lab=m_next}
C {lab_pin.sym} 620 440 0 0 {name=l62 lab=fin}
C {lab_pin.sym} 660 470 0 0 {name=l63 lab=m_up}
C {lab_pin.sym} 660 440 0 0 {name=l64 lab=vdd}
C {nmos_lvt.sym} 960 440 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 410 0 0 {name=l65 lab=m_next}
C {lab_pin.sym} 940 440 0 0 {name=l66 lab=modin}
C {lab_pin.sym} 980 470 0 0 {name=l67 lab=m_down}
C {lab_pin.sym} 980 440 0 0 {name=l68 lab=vss}
T {fout at the foot: its rise after the edge is slowest to reach m_next} 1005 385 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1280 440 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 410 0 0 {name=l69 lab=m_down}
C {lab_pin.sym} 1260 440 0 0 {name=l70 lab=fout}
C {lab_pin.sym} 1300 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1300 440 0 0 {name=l72 lab=vss}
T {M flop, stages two and three, and the modout driver} -40 550 0 0 0.22 0.22 {}
C {pmos_lvt.sym} 0 660 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=m_pre}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=fin}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
C {nmos_lvt.sym} 320 660 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 630 0 0 {name=l77 lab=m_pre}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=m_next}
C {lab_pin.sym} 340 690 0 0 {name=l79 lab=m_foot}
C {lab_pin.sym} 340 660 0 0 {name=l80 lab=vss}
C {nmos_lvt.sym} 640 660 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 630 0 0 {name=l81 lab=m_foot}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=fin}
C {lab_pin.sym} 660 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 660 660 0 0 {name=l84 lab=vss}
C {pmos_lvt.sym} 960 660 0 0 {name=N22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 630 0 0 {name=l85 lab=modout_b}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=m_pre}
C {lab_pin.sym} 980 690 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 980 660 0 0 {name=l88 lab=vdd}
C {nmos_lvt.sym} 1280 660 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 630 0 0 {name=l89 lab=modout_b}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=fin}
C {lab_pin.sym} 1300 690 0 0 {name=l91 lab=m_tail}
C {lab_pin.sym} 1300 660 0 0 {name=l92 lab=vss}
C {nmos_lvt.sym} 1600 660 0 0 {name=N24 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 630 0 0 {name=l93 lab=m_tail}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=m_pre}
C {lab_pin.sym} 1620 690 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 660 0 0 {name=l96 lab=vss}
C {pmos_lvt.sym} 1920 660 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 630 0 0 {name=l97 lab=modout}
C {lab_pin.sym} 1900 660 0 0 {name=l98 lab=modout_b}
C {lab_pin.sym} 1940 690 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1940 660 0 0 {name=l100 lab=vdd}
T {drives the faster cell's modin and 1 fF} 1965 605 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 2240 660 0 0 {name=N26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 630 0 0 {name=l101 lab=modout}
C {lab_pin.sym} 2220 660 0 0 {name=l102 lab=modout_b}
C {lab_pin.sym} 2260 690 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2260 660 0 0 {name=l104 lab=vss}
T {wire load on every net} -40 830 0 0 0.2 0.2 {}
C {cap.sym} 0 900 0 0 {name=C1 value=0.15f*wire_scale}
C {lab_pin.sym} 0 870 0 0 {name=l105 lab=fin}
C {lab_pin.sym} 0 930 0 0 {name=l106 lab=vss}
C {cap.sym} 160 900 0 0 {name=C2 value=0.15f*wire_scale}
C {lab_pin.sym} 160 870 0 0 {name=l107 lab=fout}
C {lab_pin.sym} 160 930 0 0 {name=l108 lab=vss}
C {cap.sym} 320 900 0 0 {name=C3 value=0.15f*wire_scale}
C {lab_pin.sym} 320 870 0 0 {name=l109 lab=modin}
C {lab_pin.sym} 320 930 0 0 {name=l110 lab=vss}
C {cap.sym} 480 900 0 0 {name=C4 value=0.15f*wire_scale}
C {lab_pin.sym} 480 870 0 0 {name=l111 lab=modout}
C {lab_pin.sym} 480 930 0 0 {name=l112 lab=vss}
C {cap.sym} 640 900 0 0 {name=C5 value=0.15f*wire_scale}
C {lab_pin.sym} 640 870 0 0 {name=l113 lab=p}
C {lab_pin.sym} 640 930 0 0 {name=l114 lab=vss}
C {cap.sym} 800 900 0 0 {name=C6 value=0.15f*wire_scale}
C {lab_pin.sym} 800 870 0 0 {name=l115 lab=a_up1}
C {lab_pin.sym} 800 930 0 0 {name=l116 lab=vss}
C {cap.sym} 960 900 0 0 {name=C7 value=0.15f*wire_scale}
C {lab_pin.sym} 960 870 0 0 {name=l117 lab=a_up2}
C {lab_pin.sym} 960 930 0 0 {name=l118 lab=vss}
C {cap.sym} 1120 900 0 0 {name=C8 value=0.15f*wire_scale}
C {lab_pin.sym} 1120 870 0 0 {name=l119 lab=a_next}
C {lab_pin.sym} 1120 930 0 0 {name=l120 lab=vss}
C {cap.sym} 1280 900 0 0 {name=C9 value=0.15f*wire_scale}
C {lab_pin.sym} 1280 870 0 0 {name=l121 lab=a_down}
C {lab_pin.sym} 1280 930 0 0 {name=l122 lab=vss}
C {cap.sym} 1440 900 0 0 {name=C10 value=0.15f*wire_scale}
C {lab_pin.sym} 1440 870 0 0 {name=l123 lab=a_pre}
C {lab_pin.sym} 1440 930 0 0 {name=l124 lab=vss}
C {cap.sym} 1600 900 0 0 {name=C11 value=0.15f*wire_scale}
C {lab_pin.sym} 1600 870 0 0 {name=l125 lab=a_foot}
C {lab_pin.sym} 1600 930 0 0 {name=l126 lab=vss}
C {cap.sym} 1760 900 0 0 {name=C12 value=0.15f*wire_scale}
C {lab_pin.sym} 1760 870 0 0 {name=l127 lab=a_tail}
C {lab_pin.sym} 1760 930 0 0 {name=l128 lab=vss}
C {cap.sym} 1920 900 0 0 {name=C13 value=0.15f*wire_scale}
C {lab_pin.sym} 1920 870 0 0 {name=l129 lab=m_up}
C {lab_pin.sym} 1920 930 0 0 {name=l130 lab=vss}
C {cap.sym} 2080 900 0 0 {name=C14 value=0.15f*wire_scale}
C {lab_pin.sym} 2080 870 0 0 {name=l131 lab=m_next}
C {lab_pin.sym} 2080 930 0 0 {name=l132 lab=vss}
C {cap.sym} 2240 900 0 0 {name=C15 value=0.15f*wire_scale}
C {lab_pin.sym} 2240 870 0 0 {name=l133 lab=m_down}
C {lab_pin.sym} 2240 930 0 0 {name=l134 lab=vss}
C {cap.sym} 2400 900 0 0 {name=C16 value=0.15f*wire_scale}
C {lab_pin.sym} 2400 870 0 0 {name=l135 lab=m_pre}
C {lab_pin.sym} 2400 930 0 0 {name=l136 lab=vss}
C {cap.sym} 2560 900 0 0 {name=C17 value=0.15f*wire_scale}
C {lab_pin.sym} 2560 870 0 0 {name=l137 lab=m_foot}
C {lab_pin.sym} 2560 930 0 0 {name=l138 lab=vss}
C {cap.sym} 2720 900 0 0 {name=C18 value=0.15f*wire_scale}
C {lab_pin.sym} 2720 870 0 0 {name=l139 lab=modout_b}
C {lab_pin.sym} 2720 930 0 0 {name=l140 lab=vss}
C {cap.sym} 2880 900 0 0 {name=C19 value=0.15f*wire_scale}
C {lab_pin.sym} 2880 870 0 0 {name=l141 lab=m_tail}
C {lab_pin.sym} 2880 930 0 0 {name=l142 lab=vss}
