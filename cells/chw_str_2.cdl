* chw_str_2: self-timed regenerator, double driver

.SUBCKT chw_str_2 A VDD VSS
*.PININFO A:B VDD:B VSS:B
*.GROUPS str2_chain_b str2_rise str2_keeper str2_late str2_fall str2_chain_c
* rising half: B = NAND(A, D), pull-up driver P3
* P2 ends the B pulse against the doubled P3 gate, so it is one full finger of 1.12 um.
MP1  B   A   VDD VDD sg13_lv_pmos w=2.85u l=0.13u ng=3
MN1  B   A   n1  VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
MN2  n1  D   VSS VSS sg13_lv_nmos w=2.24u l=0.13u ng=4
MP2  B   DL  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3  A   B   VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
MN3  D   BQ  VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=2
* falling half: C = NOR(A, D), pull-down driver N6
* N5 ends the C pulse against the doubled N6 gate, so it is one full finger of 0.85 um.
MN4  C   A   VSS VSS sg13_lv_nmos w=3.40u l=0.13u ng=4
MP4  C   A   p4  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MP5  p4  D   VDD VDD sg13_lv_pmos w=3.38u l=0.13u ng=4
MN5  C   DL  VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1
MN6  A   C   VSS VSS sg13_lv_nmos w=2.24u l=0.13u ng=4
MP6  D   CQ  VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
* pulse chains, one stage each, skewed towards the edge that starts the pulse
* D carries the doubled N2 and P5 gates, so N3 and P6 are 1.70 and 2.24 um and the
* chain stages that drive them 0.90/0.30 (B side) and 0.30/0.60 um (C side).
MPB1 BQ  B   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNB1 BQ  B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPC1 CQ  C   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 CQ  C   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* weak keeper on D
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* late copy of D for P2 and N5, taken from D itself and not from the keeper
* It drives the wiring of DL and the one-finger P2 and N5, as in chw_str_1.
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
.ENDS
