* lpf with a second series resistor
.subckt lpf vctrl c1 vss
R1 vctrl c1 { 12k*rfac }
R2 vctrl c1 { 12k*rfac }
C1 c1 vss { 8.8p*cfac }
C2 vctrl vss { 200f*cfac }
.ends
