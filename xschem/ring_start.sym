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
L 4 60 -10 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=start dir=in}
L 4 -80 10 -60 10 {}
T {start} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=out_p dir=inout}
L 4 60 30 80 30 {}
T {out_p} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=out_n dir=inout}
L 4 60 50 80 50 {}
T {out_n} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=vdd dir=inout}
L 4 60 70 80 70 {}
T {vdd} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=vss dir=inout}
L 4 60 90 80 90 {}
T {vss} 55 84 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
