* chw_buf_8: two-stage buffer at the drive of sg13g2_buf_8
* first stage at a fan-out of about four: (1.50u + 2.28u) against (5.92u + 8.96u)

.SUBCKT chw_buf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos w=2.28u l=0.13u ng=3
MN0 n1 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=3
MP1 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
MN1 X n1 VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
.ENDS
