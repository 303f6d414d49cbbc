v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -10 {}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=c1 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=sel0 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sel1 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=hold dir=in}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 60 10 80 10 {}
T {vctrl} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {c1} 55 24 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {sel0} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {sel1} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {hold} -55 44 0 0 0.2 0.2 {}
L 4 60 50 80 50 {}
T {vdd} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
