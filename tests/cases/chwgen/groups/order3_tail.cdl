* chwgen case: group order, the last inverter, whose input Z comes in on the left

.SUBCKT order3_tail Z W VDD VSS
*.PININFO Z:I W:O VDD:B VSS:B
*.PASS Z:1.68:L
MP3 W Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN3 W Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
