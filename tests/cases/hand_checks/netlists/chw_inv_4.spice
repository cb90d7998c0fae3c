* chw_inv_4, hand-written for tests: one device each way, wire 1.8 fF on A
.subckt chw_inv_4 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
Cw0 A VDD 1f
Cw1 VSS a 0.5f
Cw2 A Y 2e-16
Cw3 A A 0.1f
Cw4 VDD Y 3f
Cw5 VSS Y 4f
.ends chw_inv_4
