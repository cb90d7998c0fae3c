* chwgen case: a two-finger inverter at the output widths of sg13g2_inv_2, pin access at 4 sites

.SUBCKT inv2_pins A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ENDS
