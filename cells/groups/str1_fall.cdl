* chw_str_1 stage group, the falling-edge detector with the pull-down driver N6

.SUBCKT str1_fall A C D DL VDD VSS
*.PININFO A:B C:O D:I DL:I VDD:B VSS:B
*.PASS A:1.68:L C:1.26:R D:2.10 DL:2.52:L
MN4  C   A   VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=2
MP4  C   A   p4  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5  p4  D   VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2
MN5  C   DL  VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
MN6  A   C   VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2
.ENDS
