v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 240 -60 240 -60 -20 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 245 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=run dir=in}
L 4 -80 0 -60 0 {}
T {run} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ref dir=in}
L 4 -80 20 -60 20 {}
T {ref} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim dir=in}
L 4 -80 40 -60 40 {}
T {trim} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ref2 dir=in}
L 4 -80 60 -60 60 {}
T {ref2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ref2b dir=in}
L 4 -80 80 -60 80 {}
T {ref2b} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fb dir=in}
L 4 -80 100 -60 100 {}
T {fb} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=fb2 dir=in}
L 4 -80 120 -60 120 {}
T {fb2} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=fb2b dir=in}
L 4 -80 140 -60 140 {}
T {fb2b} -55 134 0 0 0.15 0.15 {}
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
B 5 77.5 97.5 82.5 102.5 {name=refm dir=out}
L 4 60 100 80 100 {}
T {refm} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=fbm dir=out}
L 4 60 120 80 120 {}
T {fbm} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=short dir=out}
L 4 60 140 80 140 {}
T {short} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=rarm dir=out}
L 4 60 160 80 160 {}
T {rarm} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=farm dir=out}
L 4 60 180 80 180 {}
T {farm} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=vdd dir=inout}
L 4 60 200 80 200 {}
T {vdd} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=vss dir=inout}
L 4 60 220 80 220 {}
T {vss} 55 214 0 1 0.15 0.15 {}
