v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 160 -60 160 -60 -20 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=run dir=in}
L 4 -80 0 -60 0 {}
T {run} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ref2 dir=in}
L 4 -80 20 -60 20 {}
T {ref2} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ref2b dir=in}
L 4 -80 40 -60 40 {}
T {ref2b} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=fb dir=in}
L 4 -80 60 -60 60 {}
T {fb} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=fb2 dir=in}
L 4 -80 80 -60 80 {}
T {fb2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fb2b dir=in}
L 4 -80 100 -60 100 {}
T {fb2b} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=runb dir=out}
L 4 60 0 80 0 {}
T {runb} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=rdone dir=out}
L 4 60 20 80 20 {}
T {rdone} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=fhold dir=out}
L 4 60 40 80 40 {}
T {fhold} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=fdone dir=out}
L 4 60 60 80 60 {}
T {fdone} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=rstb dir=out}
L 4 60 80 80 80 {}
T {rstb} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 60 100 80 100 {}
T {vdd} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
L 4 60 120 80 120 {}
T {vss} 55 114 0 1 0.15 0.15 {}
