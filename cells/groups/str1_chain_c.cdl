* STR stage group of both cells, the pulse chain from C with P6 setting D

.SUBCKT str1_chain_c C D VDD VSS
*.PININFO C:I D:O VDD:B VSS:B
*.PASS C:1.26:L D:2.10:L
MPC1 C1  C   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 C1  C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPC2 C2  C1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC2 C2  C1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPC3 CQ  C2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC3 CQ  C2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP6  D   CQ  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
