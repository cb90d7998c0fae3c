* chwgen case: a pull-up and a pull-down on one output with separate gates, narrow enough that
* each NMOS finger can sit under a PMOS finger on split poly

.SUBCKT split_drivers B C A VDD VSS
*.PININFO B:I C:I A:O VDD:B VSS:B
MP0 A B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=2
MN0 A C VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
.ENDS
