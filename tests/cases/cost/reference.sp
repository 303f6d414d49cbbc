* reference deck: 31-stage ring of kit inverters at fanout two, timed by benches/cost.py
* The deck is fixed, so its CPU time measures the host. Never change it: the
* budgets in doc/data/cost_baseline.json are in units of its CPU time.
.include 7nm_TT.pm
.param vdd=0.7

.subckt inverter in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in vss vss nmos_lvt nfin=2 l=20n
.ends inverter

Vdd vdd 0 {vdd}
Xring0 n0 n1 vdd 0 inverter
Xload0 n1 m0 vdd 0 inverter
Cwire0 n1 0 0.15f
Xring1 n1 n2 vdd 0 inverter
Xload1 n2 m1 vdd 0 inverter
Cwire1 n2 0 0.15f
Xring2 n2 n3 vdd 0 inverter
Xload2 n3 m2 vdd 0 inverter
Cwire2 n3 0 0.15f
Xring3 n3 n4 vdd 0 inverter
Xload3 n4 m3 vdd 0 inverter
Cwire3 n4 0 0.15f
Xring4 n4 n5 vdd 0 inverter
Xload4 n5 m4 vdd 0 inverter
Cwire4 n5 0 0.15f
Xring5 n5 n6 vdd 0 inverter
Xload5 n6 m5 vdd 0 inverter
Cwire5 n6 0 0.15f
Xring6 n6 n7 vdd 0 inverter
Xload6 n7 m6 vdd 0 inverter
Cwire6 n7 0 0.15f
Xring7 n7 n8 vdd 0 inverter
Xload7 n8 m7 vdd 0 inverter
Cwire7 n8 0 0.15f
Xring8 n8 n9 vdd 0 inverter
Xload8 n9 m8 vdd 0 inverter
Cwire8 n9 0 0.15f
Xring9 n9 n10 vdd 0 inverter
Xload9 n10 m9 vdd 0 inverter
Cwire9 n10 0 0.15f
Xring10 n10 n11 vdd 0 inverter
Xload10 n11 m10 vdd 0 inverter
Cwire10 n11 0 0.15f
Xring11 n11 n12 vdd 0 inverter
Xload11 n12 m11 vdd 0 inverter
Cwire11 n12 0 0.15f
Xring12 n12 n13 vdd 0 inverter
Xload12 n13 m12 vdd 0 inverter
Cwire12 n13 0 0.15f
Xring13 n13 n14 vdd 0 inverter
Xload13 n14 m13 vdd 0 inverter
Cwire13 n14 0 0.15f
Xring14 n14 n15 vdd 0 inverter
Xload14 n15 m14 vdd 0 inverter
Cwire14 n15 0 0.15f
Xring15 n15 n16 vdd 0 inverter
Xload15 n16 m15 vdd 0 inverter
Cwire15 n16 0 0.15f
Xring16 n16 n17 vdd 0 inverter
Xload16 n17 m16 vdd 0 inverter
Cwire16 n17 0 0.15f
Xring17 n17 n18 vdd 0 inverter
Xload17 n18 m17 vdd 0 inverter
Cwire17 n18 0 0.15f
Xring18 n18 n19 vdd 0 inverter
Xload18 n19 m18 vdd 0 inverter
Cwire18 n19 0 0.15f
Xring19 n19 n20 vdd 0 inverter
Xload19 n20 m19 vdd 0 inverter
Cwire19 n20 0 0.15f
Xring20 n20 n21 vdd 0 inverter
Xload20 n21 m20 vdd 0 inverter
Cwire20 n21 0 0.15f
Xring21 n21 n22 vdd 0 inverter
Xload21 n22 m21 vdd 0 inverter
Cwire21 n22 0 0.15f
Xring22 n22 n23 vdd 0 inverter
Xload22 n23 m22 vdd 0 inverter
Cwire22 n23 0 0.15f
Xring23 n23 n24 vdd 0 inverter
Xload23 n24 m23 vdd 0 inverter
Cwire23 n24 0 0.15f
Xring24 n24 n25 vdd 0 inverter
Xload24 n25 m24 vdd 0 inverter
Cwire24 n25 0 0.15f
Xring25 n25 n26 vdd 0 inverter
Xload25 n26 m25 vdd 0 inverter
Cwire25 n26 0 0.15f
Xring26 n26 n27 vdd 0 inverter
Xload26 n27 m26 vdd 0 inverter
Cwire26 n27 0 0.15f
Xring27 n27 n28 vdd 0 inverter
Xload27 n28 m27 vdd 0 inverter
Cwire27 n28 0 0.15f
Xring28 n28 n29 vdd 0 inverter
Xload28 n29 m28 vdd 0 inverter
Cwire28 n29 0 0.15f
Xring29 n29 n30 vdd 0 inverter
Xload29 n30 m29 vdd 0 inverter
Cwire29 n30 0 0.15f
Xring30 n30 n0 vdd 0 inverter
Xload30 n0 m30 vdd 0 inverter
Cwire30 n0 0 0.15f

.ic v(n0)=0

.control
tran 1p 6n 0 1p uic
meas tran period trig v(n0) val=0.35 rise=3 targ v(n0) val=0.35 rise=4
print period
.endc
.end
