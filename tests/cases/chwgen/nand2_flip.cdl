* chwgen case: a NAND2 of two-finger devices written so that both NMOS need their flip to share n1

.SUBCKT nand2_flip A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN0 n1 A Y VSS sg13_lv_nmos w=1.44u l=0.13u ng=2
MN1 n1 B VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2
.ENDS
