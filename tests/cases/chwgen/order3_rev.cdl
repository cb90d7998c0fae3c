* chwgen case: the groups of order3 given in reverse order, which must reach the same order and width

.SUBCKT order3_rev X W VDD VSS
*.PININFO X:I W:O VDD:B VSS:B
*.GROUPS order3_tail order3_mid order3_head
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 W Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN3 W Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
