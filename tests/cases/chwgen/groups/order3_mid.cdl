* chwgen case: group order, the middle inverter, drawn with Y on the right and Z on the left, so it must be mirrored

.SUBCKT order3_mid Y Z VDD VSS
*.PININFO Y:I Z:O VDD:B VSS:B
*.PASS Y:2.10:R Z:1.68:L
MP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
