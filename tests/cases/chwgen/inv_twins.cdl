* chwgen case: two identical one-finger inverters in parallel, which the model keeps in netlist order

.SUBCKT inv_twins A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
