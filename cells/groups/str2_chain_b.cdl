* chw_str_2 stage group, the one-stage pulse chain from B with N3 setting D

.SUBCKT str2_chain_b B D VDD VSS
*.PININFO B:I D:O VDD:B VSS:B
*.PASS B:1.26:R D:2.10:R
MPB1 BQ  B   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNB1 BQ  B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3  D   BQ  VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=2
.ENDS
