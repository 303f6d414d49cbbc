* no lpf cell
.subckt other a b
R1 a b { 1k*rfac }
.ends
