* chw_inv_4, a hand-written stand-in for an extracted netlist
.subckt chw_inv_4 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A Y 0.5f
.ends chw_inv_4
