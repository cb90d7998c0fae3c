* chw_str_1 stage group, the one-stage pulse chain from C with P6 setting D

.SUBCKT str1_chain_c C D VDD VSS
*.PININFO C:I D:O VDD:B VSS:B
*.PASS C:1.26:L D:2.10:L
MPC1 CQ  C   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 CQ  C   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MP6  D   CQ  VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
.ENDS
