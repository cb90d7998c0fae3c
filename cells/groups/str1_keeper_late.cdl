* chw_str_1 stage group, the weak keeper on D and the two inverters that make the late copy DL of D,
* with A passing over. The two were separate groups; merged, they share their supply diffusion and need one
* site less (12 against 5 and 8 abutted), and the solve stays inside the effort target of a stage group.
* The keeper's 0.15 um fingers hold the whole group at the widened-Activ pitch.

.SUBCKT str1_keeper_late A D DL VDD VSS
*.PININFO A:B D:B DL:O VDD:B VSS:B
*.PASS A:1.68 D:2.10 DL:2.52
MPK1 DN  D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK1 DN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPK2 D   DN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNK2 D   DN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
.ENDS
