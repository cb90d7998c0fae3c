* chwgen case: eight fingers that cannot fit two sites

.SUBCKT chw_narrow A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
MN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
.ENDS
