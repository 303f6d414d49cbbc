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
L 4 60 -10 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -10 {}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=c1 dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 10 80 10 {}
T {vctrl} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {c1} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
