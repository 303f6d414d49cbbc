* cells for the mismatch check: two devices on continuation lines, one with a fin expression
.subckt inv in out vdd vss
N1 out in vdd vdd pmos_lvt nfin={ 10 } l=20n asej={( 10 )*7.3e-16}
+ delvtrand={mismatch*agauss(0,0.01,1)/sqrt( 10 )}
N2 out in vss vss nmos_lvt nfin={ 8 } l=20n asej={( 8 )*7.3e-16}
+ delvtrand={mismatch*agauss(0,0.02,1)/sqrt( 8 )}
Cw out vss { 0.15f*wire_scale }
.ends
.subckt unit node sel vss w=1
N1 node sel vss vss nmos_lvt nfin={ 3*w } l=20n delvtrand={mismatch*agauss(0,0.01,1)/sqrt( 3*w )}
.ends
