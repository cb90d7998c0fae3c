* chw_str_1: self-timed regenerator, unit driver

.SUBCKT chw_str_1 A VDD VSS
*.PININFO A:B VDD:B VSS:B
*.GROUPS str1_chain_b str1_rise str1_keeper_late str1_fall str1_chain_c
* rising half: B = NAND(A, D), pull-up driver P3
* P2 ends the B pulse against P3's gate and the wiring of B, so it is 1.00 um.
MP1  B   A   VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
MN1  B   A   n1  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN2  n1  D   VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2
MP2  B   DL  VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP3  A   B   VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN3  D   BQ  VSS VSS sg13_lv_nmos w=1.11u l=0.13u ng=2
* falling half: C = NOR(A, D), pull-down driver N6
* N5 ends the C pulse against N6's gate and the wiring of C, so it is 0.80 um.
MN4  C   A   VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=2
MP4  C   A   p4  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5  p4  D   VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2
MN5  C   DL  VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
MN6  A   C   VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2
MP6  D   CQ  VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
* pulse chains, one stage each, skewed towards the edge that starts the pulse
* N3 and P6 drive the wiring of D (about 10 fF) as well as the keeper, so they are
* widened to 1.11 and 1.68 um. The B stage has a strong PMOS and the C stage a strong
* NMOS, and the B-side NMOS stays at 0.30 um to keep the plain contact pitch.
MPB1 BQ  B   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNB1 BQ  B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPC1 CQ  C   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 CQ  C   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
* weak keeper on D
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* late copy of D for P2 and N5, taken from D itself and not from the keeper
* It drives the wiring of DL and the wider P2 and N5, so its stages are 0.90/0.45 and
* 1.12/0.56 um. Each PMOS is folded in two, so that the gate contact of D and the
* DL track stay clear of the P diffusion.
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
.ENDS
