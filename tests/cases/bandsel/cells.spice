* div2, bs_pump and bs_comp cut down to the lines that the mismatch copy touches
.subckt div2 in rst stop out outb vdd vss
N3 n3 out n2 vdd pmos_lvt nfin={ 1 } l=20n
N5 n5 in n4 vdd pmos_lvt nfin={ 2 } l=20n
.ends
.subckt bs_pump win_a win_b run runb trim va vb vdd vss
N1 pbias pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
N3 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
N4 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
N5 va win_a pout vdd pmos_lvt nfin={ 4 } l=20n
N6 vb win_b pout vdd pmos_lvt nfin={ 4 } l=20n
C1 va vss { 50f*cfac }
C2 vb vss { 50f*cfac }
.ends
.subckt bs_comp vp vn done ref trim rstb dec vdd vss
N5 n5 ref vdd vdd pmos_lvt nfin={ 1 } l=20n
N12 xp vp tail vss nmos_lvt nfin={ 4 } l=20n
.ends
