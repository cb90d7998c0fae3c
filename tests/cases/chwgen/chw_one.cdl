* chwgen case: a one-finger inverter, whose pins need trunks wider than its two diffusion columns

.SUBCKT chw_one A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
