* Made-up cells in the kit's schematic netlist form, for the converter's tests

.SUBCKT BUFx1_CASE A VDD VSS Y
MM0 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM1 Y AN VDD VDD pmos_rvt w=108.0n l=20n
+ nfin=4
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=108.0n l=20n nfin=4
.ENDS

.SUBCKT BUFx2_CASE Y VSS VDD A
MM0 AN A VDD VDD pmos_rvt w=108.0n l=20n nfin=4
MM1 Y AN VDD VDD pmos_rvt w=216.0n l=20n nfin=8
MM2 AN A VSS VSS nmos_rvt w=108.0n l=20n nfin=4
MM3 Y AN VSS VSS nmos_rvt w=216.0n l=20n nfin=8
.ENDS

.SUBCKT NOFIN_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n
.ENDS

.SUBCKT ZEROFIN_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=0
.ENDS

.SUBCKT MODEL_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_nokit w=54.0n l=20n nfin=2
.ENDS

.SUBCKT SETTING_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2 m=2
.ENDS

.SUBCKT SHORT_CASE A VDD VSS Y
MM0 Y A VDD pmos_rvt nfin=2
.ENDS

.SUBCKT HIER_CASE A VDD VSS Y
XI0 A VDD VSS Y BUFx1_CASE
.ENDS

.SUBCKT EMPTY_CASE A VDD VSS Y
.ENDS

.SUBCKT TWICE_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS

.SUBCKT TWICE_CASE A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
.ENDS

.SUBCKT OPEN_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2

.SUBCKT AFTER_CASE A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
