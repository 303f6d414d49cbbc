* lpf as netlisted, with a neighbour cell before it
.subckt other a b
R1 a b { 1k*rfac }
.ends
.subckt lpf vctrl c1 vss
*.iopin vctrl
R1 vctrl c1 { 12k*rfac }
C1 c1 vss { 8.8p*cfac }
C2 vctrl vss { 200f*cfac }
Cw_vctrl vctrl vss { 0.15f*wire_scale }
Cw_c1 c1 vss { 0.15f*wire_scale }
.ends
