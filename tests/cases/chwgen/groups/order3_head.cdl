* chwgen case: group order, the first inverter, whose output Y leaves on the right

.SUBCKT order3_head X Y VDD VSS
*.PININFO X:I Y:O VDD:B VSS:B
*.PASS Y:2.10:R
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
