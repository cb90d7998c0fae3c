* chwgen case: head and mid of order3 alone; Z leaves the cell in either order, so the order problem is unsat

.SUBCKT order3_open X Z VDD VSS
*.PININFO X:I Z:O VDD:B VSS:B
*.GROUPS order3_head order3_mid
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
