* chwgen case: an AND3 whose middle series NMOS is 0.20 um, narrower than a contact, between two series
* nodes that each sit on one shared diffusion column; the cell needs no contact beside it, so its lower
* bound stays at the plain 0.51 um pitch (design review finding 26)

.SUBCKT and3_narrow A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 yn  A  VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP1 yn  B  VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP2 yn  C  VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN0 yn  A  n1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN1 n1  B  n2  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MN2 n2  C  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 Y   yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN3 Y   yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
.ENDS
