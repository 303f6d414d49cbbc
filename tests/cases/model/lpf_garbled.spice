* lpf with a value that is not a number
.subckt lpf vctrl c1 vss
R1 vctrl c1 { twelve*rfac }
C1 c1 vss { 8.8p*cfac }
C2 vctrl vss { 200f*cfac }
.ends
