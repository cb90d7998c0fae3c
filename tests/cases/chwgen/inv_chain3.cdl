* chwgen case: three one-finger inverters in a chain, at the widths of sg13g2_inv_1

.SUBCKT inv_chain3 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Y n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
