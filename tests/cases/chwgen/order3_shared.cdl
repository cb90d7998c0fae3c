* chwgen case: the three inverters of order3, with the diffusion column between the head and the middle
* inverter shared

.SUBCKT order3_shared X W VDD VSS
*.PININFO X:I W:O VDD:B VSS:B
*.GROUPS order3_head order3_mid order3_tail
*.SHARE order3_head/order3_mid
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 W Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN3 W Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
