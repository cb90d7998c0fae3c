* STR stage group of both cells, the pulse chain from B with N3 setting D

.SUBCKT str1_chain_b B D VDD VSS
*.PININFO B:I D:O VDD:B VSS:B
*.PASS B:1.26:R D:2.10:R
MPB1 B1  B   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB1 B1  B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB2 B2  B1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB2 B2  B1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB3 BQ  B2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB3 BQ  B2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MN3  D   BQ  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
