* chwgen case: a four-finger inverter of narrow fingers

.SUBCKT chw_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=4
MN0 Y A VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=4
.ENDS

.SUBCKT chw_other A Y VDD
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
