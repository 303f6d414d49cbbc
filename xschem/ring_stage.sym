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
L 4 60 -10 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in_p dir=in}
L 4 -80 10 -60 10 {}
T {in_p} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=in_n dir=in}
L 4 -80 30 -60 30 {}
T {in_n} -55 24 0 0 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=out_p dir=out}
L 4 60 50 80 50 {}
T {out_p} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=out_n dir=out}
L 4 60 70 80 70 {}
T {out_n} 55 64 0 1 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vctrl dir=in}
L 4 -80 90 -60 90 {}
T {vctrl} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=vdd dir=inout}
L 4 60 110 80 110 {}
T {vdd} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=vss dir=inout}
L 4 60 130 80 130 {}
T {vss} 55 124 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}
