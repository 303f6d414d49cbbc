v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=win_a dir=in}
L 4 -80 0 -60 0 {}
T {win_a} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=win_b dir=in}
L 4 -80 20 -60 20 {}
T {win_b} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=run dir=in}
L 4 -80 40 -60 40 {}
T {run} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=clr_a dir=in}
L 4 -80 60 -60 60 {}
T {clr_a} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clr_b dir=in}
L 4 -80 80 -60 80 {}
T {clr_b} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=short dir=in}
L 4 -80 100 -60 100 {}
T {short} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=va dir=out}
L 4 60 0 80 0 {}
T {va} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vb dir=out}
L 4 60 20 80 20 {}
T {vb} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
