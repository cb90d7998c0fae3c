* chw_str_2 stage group, the rising-edge detector with the pull-up driver P3

.SUBCKT str2_rise A B D DL VDD VSS
*.PININFO A:B B:O D:I DL:I VDD:B VSS:B
*.PASS A:2.52:R B:1.26:L D:2.10 DL:1.68:R
MP1  B   A   VDD VDD sg13_lv_pmos w=2.85u l=0.13u ng=3
MN1  B   A   n1  VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
MN2  n1  D   VSS VSS sg13_lv_nmos w=2.24u l=0.13u ng=4
MP2  B   DL  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3  A   B   VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ENDS
