* no device here
.subckt cap a b
C1 a b 1f
.ends
