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
L 4 60 -10 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=up dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=upb dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=dn dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=dnb dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=c0 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=c1 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=c2 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=c3 dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=c4 dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=c5 dir=in}
B 5 -82.5 207.5 -77.5 212.5 {name=ibias dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {up} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {upb} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {dn} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
T {dnb} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
T {c0} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
T {c1} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
T {c2} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
T {c3} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
T {c4} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
T {c5} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
T {ibias} -55 204 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vctrl} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 245 0 0 0.2 0.2 {}
