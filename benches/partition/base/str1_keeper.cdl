* chw_str_1 stage group, the weak keeper on D, with A and DL passing over
* Kept for the STR partition study as a group of the six-group base partition; chw_str_1 merges it
* with its neighbour in str1_keeper_late.

.SUBCKT str1_keeper A D DL VDD VSS
*.PININFO A:B D:B DL:B VDD:B VSS:B
*.PASS A:1.68 D:2.10 DL:2.52
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS
