* chwgen case: a merged stage group of STR shape, written here with the sizes of chw_str_2: the weak keeper
* on D and the two inverters of the late copy DL, eight devices, with A, D and DL on pass tracks fixed for
* a cell and reaching both sides; the keeper's 0.15 um fingers hold it at the widened-Activ pitch

.SUBCKT merged_pass A D DL VDD VSS
*.PININFO A:B D:B DL:O VDD:B VSS:B
*.PASS A:2.52 D:2.10 DL:1.68
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
.ENDS
