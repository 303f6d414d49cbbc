* divider cell of the stage-copy tests: a modout driver, a stack gated by modout and one by modin
.subckt tspc23 fin fout modin modout p vdd vss
Ntop a_top fout vdd vdd pmos_lvt nfin={ 2 } l=20n
Nkeep a_next modout a_top vdd pmos_lvt nfin={ 2 } l=20n
+ delvtrand={mismatch*agauss(0,0.01,1)/sqrt( 2 )}
Nfoot a_next modout vss vss nmos_lvt nfin={ 1 } l=20n
Nnext a_pre a_next vss vss nmos_lvt nfin={ 1 } l=20n
Nclock m_next fin vdd vdd pmos_lvt nfin={ 1 } l=20n
Nin m_next modin m_down vss nmos_lvt nfin={ 1 } l=20n
Nout m_down fout vss vss nmos_lvt nfin={ 1 } l=20n
Nup modout modout_b vdd vdd pmos_lvt nfin={ 1 } l=20n
+ delvtrand={mismatch*agauss(0,0.01,1)/sqrt( 1 )}
Ndown modout modout_b vss vss nmos_lvt nfin={ 1 } l=20n
C1 fin vss { 0.15f*wire_scale }
C3 modin vss { 0.15f*wire_scale }
C4 modout vss { 0.15f*wire_scale }
C8 a_next vss { 0.15f*wire_scale }
C9 a_pre vss { 0.15f*wire_scale }
C14 m_next vss { 0.15f*wire_scale }
C18 modout_b vss { 0.15f*wire_scale }
.ends
.subckt div_ext mod3 n4 mod3_ext mod2 fb vdd vss
Nfbp fb mod2 vdd vdd pmos_lvt nfin={ 2 } l=20n
Nfbn fb mod2 vss vss nmos_lvt nfin={ 2 } l=20n
.ends
