* chw_str_1: self-timed regenerator, unit driver

.SUBCKT chw_str_1 A VDD VSS
*.PININFO A:B VDD:B VSS:B
*.GROUPS str1_chain_b str1_rise str1_keeper str1_late str1_fall str1_chain_c
* rising half: B = NAND(A, D), pull-up driver P3
MP1  B   A   VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MN1  B   A   n1  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN2  n1  D   VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2
MP2  B   DL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP3  A   B   VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN3  D   BQ  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* falling half: C = NOR(A, D), pull-down driver N6
MN4  C   A   VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP4  C   A   p4  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5  p4  D   VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2
MN5  C   DL  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MN6  A   C   VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2
MP6  D   CQ  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* pulse chains, three stages each
MPB1 B1  B   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB1 B1  B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB2 B2  B1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB2 B2  B1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB3 BQ  B2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNB3 BQ  B2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPC1 C1  C   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 C1  C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPC2 C2  C1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC2 C2  C1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPC3 CQ  C2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC3 CQ  C2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* weak keeper on D
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* late copy of D for P2 and N5, taken from D itself and not from the keeper
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS
