v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 80 -60 80 -60 -20 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fin dir=in}
L 4 -80 0 -60 0 {}
T {fin} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=fout dir=out}
L 4 60 0 80 0 {}
T {fout} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=modin dir=in}
L 4 -80 20 -60 20 {}
T {modin} -55 14 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=modout dir=out}
L 4 60 20 80 20 {}
T {modout} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p dir=in}
L 4 -80 40 -60 40 {}
T {p} -55 34 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
