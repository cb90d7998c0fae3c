* chwgen case: a NOR2 of one-finger devices at the widths of sg13g2_nor2_1; the series node n1
* sits on one shared diffusion column and needs no contact

.SUBCKT nor2_series A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
