* cells of the pump bench without the oscillator
.subckt pfd ref fb cp_en up upb dn dnb vdd vss
.ends
.subckt cp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd vss
.ends
.subckt ring_stage in_p in_n out_p out_n vctrl vdd vss
.ends
