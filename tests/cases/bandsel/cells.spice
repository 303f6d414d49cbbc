* div2 and bs_pump cut down to the lines that the mismatch copy touches
.subckt div2 in rst stop out outb vdd vss
N3 n3 out n2 vdd pmos_lvt nfin={ 1 } l=20n
.ends
.subckt bs_pump win_a win_b run runb trim va vb vdd vss
N1 pbias pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
N3 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
N4 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n
.ends
