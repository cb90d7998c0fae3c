* chwgen case: a pull-up and a pull-down on one output with separate gates, whose fingers are too
* wide for split poly: the gate tracks that clear both Activ rows lie 0.42 um apart, short of Gat.b

.SUBCKT split_tight B C A VDD VSS
*.PININFO B:I C:I A:O VDD:B VSS:B
MP0 A B VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=2
MN0 A C VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
.ENDS
