* chw_buf_8: two-stage buffer at the drive of sg13g2_buf_8
* first stage: three fingers of 1.12/0.74 um, the widest PMOS finger the row holds (NW.c) and the
* widths of sg13g2_buf_8's first stage. The first chw_buf_8's 0.76/0.50 um fingers left it 11 to 13.5 %
* slower than the kit cell at 0.2 pF. A fourth finger needs 14 sites, and a wider NMOS alone speeds the
* rising output but slows the falling one. With these widths the kit cell's speed comes from a short n1
* trunk, which couples less to A and X than one across the output stage.

.SUBCKT chw_buf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
MN0 n1 A VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3
MP1 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
MN1 X n1 VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
.ENDS
