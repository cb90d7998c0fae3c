* chw_str_1 stage group, the two inverters that make the late copy DL of D, with A passing over
* Kept for the STR partition study as a group of the six-group base partition; chw_str_1 merges it
* with its neighbour in str1_keeper_late.

.SUBCKT str1_late A D DL VDD VSS
*.PININFO A:B D:B DL:O VDD:B VSS:B
*.PASS A:1.68 D:2.10 DL:2.52
MPL1 DL1 D   VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MNL1 DL1 D   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MPL2 DL  DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNL2 DL  DL1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
.ENDS
