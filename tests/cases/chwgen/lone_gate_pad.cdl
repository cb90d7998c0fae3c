* chwgen case: a random netlist whose gate pad on n1 is a lone Metal1 piece (M1.d)

.SUBCKT lone_gate_pad A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 VDD n1 Y VDD sg13_lv_pmos w=1.07u l=0.13u ng=1
MN0 VSS B A VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP1 Y A n2 VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MP2 Y B B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1
.ENDS
