* chw_str_2 stage group, the falling-edge detector with the pull-down driver N6

.SUBCKT str2_fall A C D DL VDD VSS
*.PININFO A:B C:O D:I DL:I VDD:B VSS:B
*.PASS A:2.52:L C:1.26:R D:2.10 DL:1.68:L
MN4  C   A   VSS VSS sg13_lv_nmos w=3.40u l=0.13u ng=4
MP4  C   A   p4  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MP5  p4  D   VDD VDD sg13_lv_pmos w=3.38u l=0.13u ng=4
MN5  C   DL  VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1
MN6  A   C   VSS VSS sg13_lv_nmos w=2.24u l=0.13u ng=4
.ENDS
