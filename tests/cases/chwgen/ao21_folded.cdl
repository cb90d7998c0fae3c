* chwgen case: an AO21, Y = A1 and A2 or B, as an AOI21 of two-finger devices and a two-finger output
* inverter; eight devices of CMOS logic shape, with a series node in each row

.SUBCKT ao21_folded A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MP0 p1  A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MP1 p1  A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MP2 yn  B  p1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN0 yn  A1 n1  VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MN1 n1  A2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MN2 yn  B  VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MP3 Y   yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN3 Y   yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
.ENDS
